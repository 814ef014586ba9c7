chain_890: rio-fourpath receive chain, LO 890 MHz, 5 MHz setting
.param flo=890e6 bwsel=0 inband=0
.include chain.inc
.control
set tstop = 650n
.include chain_run.inc
.endc
.end
