chain_915_1m: rio-fourpath receive chain, LO 915 MHz, 1 MHz setting
* The window is one period of the fLO+625 kHz tone, 1.6 us, after 0.4 us. In a 2.6 us
* run at tt, windows from 0.4 us and from 1 us read the same gain within 0.1 dB and
* sidebands of 43.8 and 45.5 dB.
.param flo=915e6 bwsel=1 inband=1
.include chain.inc
.control
set tstop = 2.0u
* A 10 ps step, because at 5 ps the run on the extracted core took over 30 minutes.
* On the schematic at tt, 10 ps read the gains within 0.2 dB of 5 ps and the in-band
* sideband 11 dB low (34.5 against 45.5 dB): the step's own I/Q error, which can only
* make the sideband row harder to meet.
set tmax = 10p
.include chain_run.inc
.endc
.end
