stand-in bench for the tubs runner
VDD vdd 0 {vdd}
.include cells/washold.spice
Xdut vdd 0 vin sample guard vout washold

.control
set num_threads=1
op
echo "level_v = 1"
.endc
.end
