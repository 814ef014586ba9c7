chain_890: rio-fourpath receive chain, LO 890 MHz, 5 MHz setting
.param flo=890e6 bwsel=0 inband=0
.include chain.inc
.control
* The window is the last 400 ns, one period of the 2.5 MHz tone. From 150 ns on the
* banks have settled: windows from 150, 200 and 250 ns read the gains within 0.01 dB
* at tt and ss_hot.
set tstop = 550n
* at 10 ps the sideband read 32 dB at tt where 5 and 3 ps agree on 47 dB, because
* the I/Q balance is set by the timing of the LO edges
set tmax = 5p
.include chain_run.inc
.endc
.end
