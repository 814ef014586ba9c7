* Control lines of the chain decks: one coherent transient whose end
* benches/measure/chain.py reads. The deck sets tstop and the step limit tmax.
set num_threads=1
save emf port xtop.p out_ip out_in out_qp out_qn xtop.xlna.a vvdd#branch lsrc#branch @m.xtop.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xtop.xbbi.xmip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xbbi.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtop.xbbi.xmin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xbbi.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtop.xbbq.xmip.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xbbq.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtop.xbbq.xmin.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xbbq.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 10p $tstop 0 $tmax
let ivdd = -vvdd#branch
let il = lsrc#branch
let vp = v(xtop.p)
let va = v(xtop.xlna.a)
let vs = v(port)
let vport = v(port)
let outi = v(out_ip) - v(out_in)
let outq = v(out_qp) - v(out_qn)
let vdsat = @m.xtop.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat]

* least saturation margin of the four bbamp input devices
let mip = abs(@m.xtop.xbbi.xmip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xbbi.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let min = abs(@m.xtop.xbbi.xmin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xbbi.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mqp = abs(@m.xtop.xbbq.xmip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xbbq.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mqn = abs(@m.xtop.xbbq.xmin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xbbq.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mi = (mip + min - abs(mip - min)) / 2
let mq = (mqp + mqn - abs(mqp - mqn)) / 2
let bbmargin = (mi + mq - abs(mi - mq)) / 2
linearize emf vport vp outi outq ivdd il va vs vdsat bbmargin
set wr_singlescale
set wr_vecnames
wrdata chain.txt emf vport vp outi outq ivdd il va vs vdsat bbmargin
