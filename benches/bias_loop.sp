bias_loop: loop gain of the LNA bias replica by double injection at vg_lna
* The loop vg_lna -> replica -> vra -> amplifier -> vg_amp is broken between vg_amp
* and vg_lna, with the LNA's gate network and M1 on vg_lna as in the chain.
* vinj and iinj inject in turn, and benches/measure/loop.py combines the two runs.

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_amp ibb_i ibb_q ibgm vcm pre bias
xlna vdd 0 port vg_lna g g p lna

* loop break
vinj vg_lna vg_amp dc 0 ac 0
iinj 0 vg_lna dc 0 ac 0

* the bias block's other loads
rbbi vdd ibb_i 10k
rbbq vdd ibb_q 10k
rgm vdd ibgm 10k
rp p vcm 20

* antenna side
rs port 0 50
lsrc port nl 52n
rldc nl 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vg_lna vg_amp vinj#branch
alter vinj ac=1
alter iinj ac=0
ac dec 20 1e3 10e9
let vg = v(vg_lna)
let vfb = v(vg_amp)
wrdata loop_bias_v.txt vg vfb
alter vinj ac=0
alter iinj ac=1
ac dec 20 1e3 10e9
let ivinj = vinj#branch
wrdata loop_bias_i.txt ivinj
.endc
.end
