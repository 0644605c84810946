read buffer offset in unity gain on its 5 pF load

.param vread=1.65

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0

* BIAS
xbias VDD VSS NB PB NC PC bias

* READ BUFFER
vlevel level VSS dc {vread}
xrsource level hold VSS rppd w=1u l=38u                 ; 10 kOhm
xrbuf VDD VSS NB PB NC PC hold out out rbuf
xcl out VSS cap_cmim w=57.74u l=57.74u                  ; 5 pF

.control
set num_threads=1
op
let offset = (v(out) - v(hold)) * 1e3
echo "offset_mv = $&offset"
.endc

.end
