* Clocked comparator fixture with a known offset

.subckt comparator_fixture inp inn refp refn vcm trk trkb clk q qb vdd vss
+ offset=0 cm_rise=0 cm_fall=0 delay=0.6n keep=1

* move the threshold with the input common mode, at its own rate each way
bshift shift vss v = (v(inp) + v(inn))/2 - v(vcm)
bthreshold threshold vss v = offset + cm_rise*max(v(shift), 0) + cm_fall*min(v(shift), 0)

* decide against the reference difference
bdecide decision vss v = v(vdd, vss)*u((v(inp) - v(inn)) - (v(refp) - v(refn)) - v(threshold))

* sample the decision while clk is high and hold it after
ssample decision held clk vss sample
rleak held vss 1g
chold held vss 10f
.model sample sw vt=0.9 vh=0 ron=1 roff=1e15

* delay the output by an RC that crosses half swing after delay
bdrive drive vss v = v(held)
rdelay drive slow 1k
cdelay slow vss {delay/0.6931472/1k}

* drop the decision at the end of the strobe unless keep is set
bq q vss v = v(slow)*(keep + (1 - keep)*u(v(clk, vss) - 0.9))
bqb qb vss v = v(vdd, vss) - v(q, vss)
.ends
