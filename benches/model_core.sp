model_core: the mixer core's capacitance at P and bank admittances, at its ports
.include header.spice
.include cells.spice
.include ../cells/rio_fourpath.sp
.param flo=915e6 vcm0=0.5
.csparam flo={flo}
.csparam supply={vdd}

vvdd vdd 0 {vdd}
iib vdd ibias 100u
xbias vdd 0 vdd ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
vbw bw_sel 0 dc 0
xcore vdd 0 vdd bw_sel pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core
xbbi vdd 0 vdd ibb_i vcm bb0 bb2 out_ip out_in bbamp
xbbq vdd 0 vdd ibb_q vcm bb3 bb1 out_qp out_qn bbamp
xpload p 0 rio_fourpath_p_load
cip out_ip 0 1p
cin out_in 0 1p
cqp out_qp 0 1p
cqn out_qn 0 1p

* wiring estimates of the top level
cwlo0 lob0 0 15f
cwlo1 lob1 0 15f
cwlo2 lob2 0 15f
cwlo3 lob3 0 15f
cwbb0 bb0 0 20f
cwbb1 bb1 0 20f
cwbb2 bb2 0 20f
cwbb3 bb3 0 20f

* LO inputs high, so every switch is off
vlo0 lob0 0 dc {vdd}
vlo1 lob1 0 dc {vdd}
vlo2 lob2 0 dc {vdd}
vlo3 lob3 0 dc {vdd}

* P and the banks held at vcm's operating point through probes
* They return to ground rather than to vcm, because the drive current would move vcm.
vp p 0 dc {vcm0} ac 0
vb0 bb0 0 dc {vcm0} ac 0
vb1 bb1 0 dc {vcm0} ac 0
vb2 bb2 0 dc {vcm0} ac 0
vb3 bb3 0 dc {vcm0} ac 0

.control
set num_threads=1

* capacitance at P with every switch off
alter vp acmag = 1
ac lin 1 $&flo $&flo
let yp = -i(vp)
let cp = imag(yp) / (2 * pi * frequency)
let gp = real(yp)
echo "c_p = $&cp"
echo "g_p = $&gp"
alter vp acmag = 0

* bank admittances, each bank driven in turn, both settings
foreach setting 0 1
  alter vbw dc = $setting * $&supply
  foreach drive 0 1 2 3
    alter vb$drive acmag = 1
    foreach frequency 100e3 30e6
      ac lin 1 $frequency $frequency
      foreach sense 0 1 2 3
        let current = -i(vb$sense)
        let re = real(current)
        let im = imag(current)
        echo "bank $setting $drive $sense $frequency $&re $&im"
      end
    end
    alter vb$drive acmag = 0
  end
end
.endc
.end
