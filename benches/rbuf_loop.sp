read buffer loop gain into 5 pF, loop broken between OUT and FB

* Middlebrook's double injection at the feedback point: a series voltage
* source and a shunt current source, each driven alone in its own AC run, so
* the operating point is that of the closed follower. With Tv = -v(out)/v(fb)
* from the first run and Ti, the current into the OUT side over the current
* into the FB side, from the second, T = (Tv Ti - 1) / (Tv + Ti + 2).
.include cells/bias.spice

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
xbias VDD VSS NB PB NC PC bias

* FOLLOWER ON 5 PF
vin in VSS dc 1.65
xdut VDD VSS NB PB NC PC in fb out rbuf
vsense cut out dc 0
vinject fb cut dc 0 ac 0
iinject VSS cut dc 0 ac 0
xload out VSS cap_cmim w=57.74u l=57.74u                ; 5 pF

.control
set num_threads=1
op
let half = v(VDD) / 2
let upper = v(VDD) - 0.2
set middle = $&half
set top = $&upper

* One figure a level; each one is judged.
foreach level 0.2 $middle $top
  alter vin dc = $level

  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 10 100meg
  set voltage_run = $curplot

  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 10 100meg
  alter @iinject[acmag] = 0

  let tv = -{$voltage_run}.v(out) / {$voltage_run}.v(fb)
  let ti = i(vsense) / (-i(vinject))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase find loop_deg at = ugf
  meas ac dc_gain find loop_db at = 10
  let pm = 180 + phase
  let ugf_khz = ugf / 1e3
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugf_khz"
  echo "gain_db = $&dc_gain"
end
.endc

.end
