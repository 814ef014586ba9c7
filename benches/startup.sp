startup: rio-fourpath start-up from a 1 us supply ramp, both channel settings
* en is tied to the supply and the clock runs from the start. The reference
* current ramps with the supply, as a bench reference would. Runs of up to 2.8 us show
* settling up to about 1.2 us after the ramp (benches/measure/startup.py needs the
* last 600 ns to judge the final values); make startup-full records 4.1 us runs.

.include ../cells/rio_fourpath.sp

.param bwsel=0 tramp=1u

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
iib vdd ibias pwl(0 0 {tramp} 100u)
vbw bw_sel 0 pwl(0 0 {tramp} {bwsel*vdd})
xtop vdd 0 port clk2x ibias bw_sel vdd out_ip out_in out_qp out_qn rio_fourpath

* quiet antenna
.param lsrc_h=52n qind=10
rs port 0 50
lsrc port nl {lsrc_h}
rldc nl 0 1
rqloss port 0 {qind*6.2831853*902.5e6*lsrc_h}

vclk ck 0 sin(0 0.632 1.83e9)
rclk ck clk2x 50

cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p

* The figure is a settling time to 2%, so a looser tolerance serves and halves the
* run time. At tt it moved the mean supply current by 0.1% and the banks by 0.2 mV.
.options reltol=3e-3 trtol=20 klu

* Step limit. A 50 ps step resolves the LO well enough for a settling time; at tt
* no step was rejected in 1.6 us, and ss_hot and ss_cold ran as fast as tt in CI.
* At 1.98 V and -40 C the LO's edges are so fast that a 50 ps step fails Newton's
* 100 iterations at nearly every edge once the supply is up (8700 rejected steps in
* 1.6 us, 6.6 times the run time of tt); 30 and 40 ps fail almost as often, 20 ps a
* quarter as often, and 15 ps never, which made it the quickest there (design
* notes). ff_cold is the only corner above 1.9 V.
.csparam tmax_step = {vdd > 1.9 ? 15e-12 : 50e-12}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vvdd#branch xtop.xlna.gp xtop.xlna.a xtop.vcm xtop.vg_lna xtop.bb0 xtop.bb1 xtop.bb2 xtop.bb3 out_ip out_in

* Each run ends at the first check, every 50 ns from 1.8 us, at which every signal's
* mean over the last 200 ns is within 0.25% of its mean 400 ns earlier, or at 2.8 us.
* That is an eighth of the 2% band, because the settling time is read against the
* final value. At ff_cold the runs end at 2.2 us and read 0.407 us, where 2.8 us read
* 0.446 us: the supply current's last excursion, 0.446 us after the ramp, lies within
* a tenth of a percent of the band's edge, and its final value moves that much.
foreach bw 0 1
  alterparam bwsel=$bw
  reset
  delete all
  let check = 1.8u
  stop when time > $&check
  tran 50p 2.8u 0 $&tmax_step
  let moving = 1
  while moving > 0
    let last = time[length(time)-1]
    let t2 = last - 200n
    let t1 = last - 400n
    let t0 = last - 600n
    let moving = 0
    meas tran late avg i(vvdd) from=$&t2 to=$&last > /dev/null
    meas tran early avg i(vvdd) from=$&t0 to=$&t1 > /dev/null
    if abs(late - early) > 0.0025 * abs(late)
      let moving = moving + 1
    end
    foreach node xtop.xlna.gp xtop.xlna.a xtop.vcm xtop.vg_lna xtop.bb0 xtop.bb1 xtop.bb2 xtop.bb3 out_ip out_in
      meas tran late avg v($node) from=$&t2 to=$&last > /dev/null
      meas tran early avg v($node) from=$&t0 to=$&t1 > /dev/null
      if abs(late - early) > 0.0025 * abs(late)
        let moving = moving + 1
      end
    end
    if last > 2.79u
      let moving = 0
    end
    if moving > 0
      delete all
      let check = check + 50n
      stop when time > $&check
      resume
    end
  end

  * onto a uniform 50 ps grid up to where the run ended
  let qvdd = integ(-vvdd#branch)
  let gp = v(xtop.xlna.gp)
  let va = v(xtop.xlna.a)
  let vcm = v(xtop.vcm)
  let vg = v(xtop.vg_lna)
  let bb0 = v(xtop.bb0)
  let bb1 = v(xtop.bb1)
  let bb2 = v(xtop.bb2)
  let bb3 = v(xtop.bb3)
  let outcm = (v(out_ip) + v(out_in)) / 2
  let points = floor(last / 50p) + 1
  set points = "$&points"
  set run = $curplot
  echo "startup_bw$bw ends at $&last s"
  setplot new
  let time = vector($points) * 50p
  setscale time
  foreach signal qvdd gp va vcm vg bb0 bb1 bb2 bb3 outcm
    let $signal = interpolate({$run}.$signal)
  end
  wrdata startup_bw$bw qvdd gp va vcm vg bb0 bb1 bb2 bb3 outcm
  setplot $run
end
.endc
.end
