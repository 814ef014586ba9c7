noise_lna: LNA noise at the LO harmonics, P loaded by the mixer's in-band resistance
.include header.spice
.include cells.spice
.param lsrc_h=52n qind=10
.param rq={qind*6.2831853*902.5e6*lsrc_h}

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
xlna vdd 0 port vg_lna g g p lna

* antenna: the 50 ohm source is the reference noise
vsrc emf 0 dc 0 ac 1
rs emf port 50
lsrc port nl {lsrc_h}
rldc nl 0 1
rqloss port 0 {rq}

* The mixer is time-varying, so .noise sees it as its in-band resistance across P.
* It is made noiseless because the switches are counted on their own.
rmix p vcm 1k noisy=0
rbbi ibb_i vdd 10k
rbbq ibb_q vdd 10k
rgm ibgm vdd 10k

.control
set num_threads=1
let flo = 915e6
foreach harmonic 1 3 5
  let frequency = $harmonic * flo + 1e6
  noise v(xlna.a) vsrc lin 1 $&frequency $&frequency 1
  setplot noise1
  let total = onoise_spectrum
  let source = onoise_rs
  echo "s_total_$harmonic = $&total"
  echo "s_source_$harmonic = $&source"
  destroy all
end
.endc
.end
