* OTA operating point in a unity-gain follower
.param vdd=1.8
.param ibias=5u
.param vinput={vdd/2}

* follower at mid-supply
xdut vdd 0 inp out out ibias ota
vsupply vdd 0 {vdd}
ib vdd ibias {ibias}
vin inp 0 dc {vinput} ac 1

.control
set num_threads=1
op

* read the supply current and the feedback tail headroom
let idd_ua = -i(vsupply)*1e6
let fb_tail_mv = (v(vdd) - v(xdut.ftail))*1e3
print idd_ua
print fb_tail_mv

* read the headroom of the stage 1 tail, the input pair and the feedback pair
let tail1_mv = v(xdut.tail)*1e3
let pair1_mv = (min(v(xdut.d1), v(xdut.n1)) - v(xdut.tail))*1e3
let fb_pair_mv = (v(xdut.ftail) - max(v(xdut.fa), v(xdut.fb)))*1e3
print tail1_mv
print pair1_mv
print fb_pair_mv

* read the drain of the stage 2 sink Ms, whose source is vss
* The row's limit holds the VDSsat of Ms, as for fb_tail_mv. The extracted
* netlist renumbers the devices, and @m...[vdsat] cannot name Ms there.
let sink_mv = v(xdut.n2)*1e3
print sink_mv

* read the gains of stages 2 and 3 at 1 kHz, where the loop holds n1 still
ac lin 1 1k 1k
let stage2_gain = mag(v(xdut.n2)/v(xdut.n1))
let stage3_gain = mag(v(xdut.n3)/v(xdut.n2))
print stage2_gain
print stage3_gain
.endc

.end
