buffer loop stability with the loop broken between OUT and FB

* Each loop is cut by Middlebrook's double injection at a 0 V series source
* and a shunt current source, so the DC point is that of the closed loop.
* The voltage run gives Tv = -v(OUT)/v(FB), the current run gives Ti as the
* current into the OUT side over the current into the FB side, and
* T = (Tv Ti - 1) / (Tv + Ti + 2) holds for any impedance on either side.

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0

* BIAS
xbias VDD VSS NB PB NC PC bias

* WRITE BUFFER ON THE SWITCH IN TRACK
vwin win_src VSS dc 1.65
xrwin win_src win_in VSS rppd w=1u l=38u                ; 10 kOhm source
xwbuf VDD VSS NB PB NC PC win_in wfb wout wbuf
vwsense wcut wout dc 0
vwinj wfb wcut dc 0 ac 0
iwinj VSS wcut dc 0 ac 0
vp1 p1 VSS {vdd}
vp2 p2 VSS {vdd}
vp3 p3 VSS {vdd}
vp1b p1b VSS 0
vp2b p2b VSS 0
vp3b p3b VSS 0
xsw VDD VSS wout n1 n2 hold p1 p1b p2 p2b p3 p3b hold VSS VDD sw3
xtubs n1 n2 VSS sw3tubs                                 ; tub junctions, as placed one level up

* READ BUFFER ON 5 PF
vrin rin_src VSS dc 1.65
xrrin rin_src rin_in VSS rppd w=1u l=38u
xrbuf VDD VSS NB PB NC PC rin_in rfb rout rbuf
vrsense rcut rout dc 0
vrinj rfb rcut dc 0 ac 0
irinj VSS rcut dc 0 ac 0
xcl rout VSS cap_cmim w=57.74u l=57.74u                 ; 5 pF

* READ BUFFER ON 5 PF AND, THROUGH THE CLOSED GUARDS, N1 AND N2
* The switch is in hold with PG high, as in washold with GUARD high. Its HOLD is the
* buffer's input and its VG the buffer's output.
vgin gin_src VSS dc 1.65
xgrin gin_src gin_in VSS rppd w=1u l=38u
xgbuf VDD VSS NB PB NC PC gin_in gfb gout rbuf
vgsense gcut gout dc 0
vginj gfb gcut dc 0 ac 0
igin VSS gcut dc 0 ac 0
xgcl gout VSS cap_cmim w=57.74u l=57.74u                ; 5 pF
vgwin gwin VSS dc 1.65
xgsw VDD VSS gwin gn1 gn2 gin_in VSS VDD VSS VDD VSS VDD gout VDD VSS sw3
xgtubs gn1 gn2 VSS sw3tubs

.control
set num_threads=1
op
let half = v(VDD) / 2
let upper = v(VDD) - 0.2
set middle = $&half
set top = $&upper
set wpm = 1000
set rpm = 1000
set wugf = 1e12
set rugf = 1e12
set gpm = 1000
set gugf = 1e12

* Only one injection source may be on in each run. Both buffers share the
* bias rails, so a source left on shows up in the other loop.
foreach level 0.2 $middle $top
  alter vwin dc = $level
  alter vrin dc = $level
  alter vgin dc = $level
  alter vgwin dc = $level

  * WRITE BUFFER
  alter @vwinj[acmag] = 1
  alter @iwinj[acmag] = 0
  ac dec 40 1 1g
  set vplot = $curplot
  alter @vwinj[acmag] = 0
  alter @iwinj[acmag] = 1
  ac dec 40 1 1g
  let tv = -{$vplot}.v(wout) / {$vplot}.v(wfb)
  let ti = i(vwsense) / (-i(vwinj))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase find loop_deg at = ugf
  let pm = 180 + phase
  if pm < $wpm
    set wpm = $&pm
  end
  if ugf < $wugf
    set wugf = $&ugf
  end
  alter @iwinj[acmag] = 0

  * READ BUFFER
  alter @vrinj[acmag] = 1
  alter @irinj[acmag] = 0
  ac dec 40 1 1g
  set vplot = $curplot
  alter @vrinj[acmag] = 0
  alter @irinj[acmag] = 1
  ac dec 40 1 1g
  let tv = -{$vplot}.v(rout) / {$vplot}.v(rfb)
  let ti = i(vrsense) / (-i(vrinj))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase find loop_deg at = ugf
  let pm = 180 + phase
  if pm < $rpm
    set rpm = $&pm
  end
  if ugf < $rugf
    set rugf = $&ugf
  end
  alter @irinj[acmag] = 0

  * READ BUFFER, GUARDS CLOSED
  alter @vginj[acmag] = 1
  alter @igin[acmag] = 0
  ac dec 40 1 1g
  set vplot = $curplot
  alter @vginj[acmag] = 0
  alter @igin[acmag] = 1
  ac dec 40 1 1g
  let tv = -{$vplot}.v(gout) / {$vplot}.v(gfb)
  let ti = i(vgsense) / (-i(vginj))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_db = 0 fall = 1
  meas ac phase find loop_deg at = ugf
  let pm = 180 + phase
  if pm < $gpm
    set gpm = $&pm
  end
  if ugf < $gugf
    set gugf = $&ugf
  end
  alter @igin[acmag] = 0
end

let wugf_khz = $wugf / 1e3
let rugf_khz = $rugf / 1e3
let gugf_khz = $gugf / 1e3
echo "wbuf_pm_deg = $wpm"
echo "rbuf_pm_deg = $rpm"
echo "wbuf_ugf_khz = $&wugf_khz"
echo "rbuf_ugf_khz = $&rugf_khz"
echo "rbuf_guard_pm_deg = $gpm"
echo "rbuf_guard_ugf_khz = $&gugf_khz"
.endc

.end
