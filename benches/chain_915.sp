chain_915: rio-fourpath receive chain, LO 915 MHz, 5 MHz setting
.param flo=915e6 bwsel=0 inband=0
.include chain.inc
.control
* The window is the last 400 ns, one period of the 2.5 MHz tone. From 150 ns on the
* banks have settled: windows from 150, 200 and 250 ns read the gains within 0.01 dB
* at tt and ss_hot.
set tstop = 550n
* The I/Q balance is set by the timing of the LO edges: a fixed 10 ps step read the
* sideband at 32 dB where 5 and 3 ps agree on 47 dB. A tighter truncation-error
* limit (trtol 2) puts short steps on the edges, so 20 ps between them reads every
* figure as the 5 ps step did, in about 20% less time (design notes).
option trtol=2
set tmax = 20p
.include chain_run.inc
.endc
.end
