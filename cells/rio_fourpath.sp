* rio-fourpath top level with estimated wire loads

.subckt rio_fourpath vdd vss rf_in clk2x ibias bw_sel en out_ip out_in out_qp out_qn
xbias vdd vss en ibias vg_lna ibb_i ibb_q ibgm vcm pre bias
xlna vdd vss rf_in vg_lna g g p lna
xlo vdd vss en clk2x lob0 lob1 lob2 lob3 lo_gen
xcore vdd vss en bw_sel pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core

* I = bb0 - bb180, Q = bb270 - bb90
xbbi vdd vss en ibb_i vcm bb0 bb2 out_ip out_in bbamp
xbbq vdd vss en ibb_q vcm bb3 bb1 out_qp out_qn bbamp

* wire loads
cwrf rf_in vss 60f
cwp p vss 25f
cwg g vss 10f
cwlo0 lob0 vss 15f
cwlo1 lob1 vss 15f
cwlo2 lob2 vss 15f
cwlo3 lob3 vss 15f
cwbb0 bb0 vss 20f
cwbb1 bb1 vss 20f
cwbb2 bb2 vss 20f
cwbb3 bb3 vss 20f
.ends rio_fourpath
