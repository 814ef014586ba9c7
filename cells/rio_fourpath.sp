* rio-fourpath top level with estimated wire loads

.subckt rio_fourpath vdd vss rf_in clk2x ibias bw_sel en out_ip out_in out_qp out_qn
xbias vdd vss en ibias vg_lna vg_lna ibb_i ibb_q ibgm vcm pre bias
xlna vdd vss rf_in vg_lna g g p lna
xlo vdd vss en clk2x lob0 lob1 lob2 lob3 lo_gen
xcore vdd vss en bw_sel pre vcm ibgm p lob0 lob1 lob2 lob3 bb0 bb1 bb2 bb3 mixer_core

* I = bb0 - bb180, Q = bb270 - bb90
xbbi vdd vss en ibb_i vcm bb0 bb2 out_ip out_in bbamp
xbbq vdd vss en ibb_q vcm bb3 bb1 out_qp out_qn bbamp

* Wire loads of the routing between blocks. The mixer core is drawn, and its
* extraction holds its own wiring: the star at P, the phase lines and the bank
* straps. Each estimate below is for a route outside the core.
cwrf rf_in vss 60f
xpload p vss rio_fourpath_p_load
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

* Loads at P that no cell holds, also used by the C_RF bench: the route from Cc to
* the core's P pin, and Cc's bottom plate, which sits on P because a MIM's top plate
* comes first. The plate is met3 under six 30 um units, 5400 um^2 at 12.37 aF/um^2
* and 727 um of edge at 40.99 aF/um (the kit's nominal met3-to-substrate coefficients).
.subckt rio_fourpath_p_load p vss
cwp p vss 25f
cwcc p vss 97f
.ends rio_fourpath_p_load
