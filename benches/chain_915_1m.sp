chain_915_1m: rio-fourpath receive chain, LO 915 MHz, 1 MHz setting
* The 1 MHz channel's time constant is about 0.27 us, so the window starts after 1 us.
.param flo=915e6 bwsel=1
.include chain.inc
.control
set tstop = 1.4u
.include chain_run.inc
.endc
.end
