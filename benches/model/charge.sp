* OPENING EDGE
* Every phase moves at 10 ns in 2 ns. Each device has its own terminals, so the
* order of the stages does not matter here.
VDD VDD 0 {vdd}
VSS VSS 0 0
VP1 P1 0 PWL(0 {vdd} 10n {vdd} 12n 0)
VP1B P1B 0 PWL(0 0 10n 0 12n {vdd})
VP2 P2 0 PWL(0 {vdd} 10n {vdd} 12n 0)
VP2B P2B 0 PWL(0 0 10n 0 12n {vdd})
VP3 P3 0 PWL(0 {vdd} 10n {vdd} 12n 0)
VP3B P3B 0 PWL(0 0 10n 0 12n {vdd})

* SWITCH AND DUMMY DEVICES, ONE COPY A STORED LEVEL
%devices%

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gmin 1e-18 S as in the leakage tables
* reltol 1e-6 stopped on the edge at ss_cold and fs. 1e-4 moved no charge by more than
* 1e-19 C against 1e-5 at ss_cold.
option gmin=1e-18 reltol=1e-4 abstol=1e-15 chgtol=1e-18
tran 50p 60n 0 50p
%write%
.endc
.end
