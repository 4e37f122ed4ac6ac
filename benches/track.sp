vco_track rate, hold, centring, range and current
* ------------------------------------------------------------------------------
* track.sp    tracking integrator rate, hold droop, centring and range
* ------------------------------------------------------------------------------

.option method=trap

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The cell has its own supply, so current_ua holds the cell alone.
vvdda    vdda     0        {vdd}
vvt      vdda_t   0        {vdd}
vload    vload    0        {vdd}
ven_b    en_bias  0        dc {vdd} pwl(0 {vdd} 1 {vdd})

xbias    en_bias ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda 0 bias_beta
vm_cp    vload    ib_cp    0
vm_cml   vload    ib_cml   0
vm_c2c1  vload    ib_c2c1  0
vm_c2c2  vload    ib_c2c2  0
vm_vco   vload    ib_vco   0

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* vctrl sits dv above the ladder's vmid
ven      en       0        dc {vdd} pwl(0 {vdd} 1 {vdd})
vcentre  centre   0        dc {vdd} pwl(0 {vdd} 1 {vdd})
vhold    hold     0        dc 0     pwl(0 0 1 0)
vdv      dv       0        dc 0     pwl(0 0 1 0)
evctrl   vctrl    dv       vmid     0  1

* Preload of trk for the hold and range runs. The source is a conductance
* that is exactly zero once pre_on falls, so it adds no leakage.
vpre_on  pre_on   0        dc 0     pwl(0 0 1 0)
vpre_lv  pre_lv   0        dc 0.9
bpre     trk      0        i = v(pre_on)*1e-4*(v(trk) - v(pre_lv))

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut     vctrl vmid hold centre en trk vdda_t 0 vco_track

.control
set num_threads=1

* Figures that several runs build are kept as strings, since a new
* transient hides the vectors of the last one.

* ------------------------------------------------------------------------------
* Operating point, centring
* ------------------------------------------------------------------------------

op
let vsup   = v(vdda)
let vmid_v = v(vmid)
let vlow   = 0.35
let vhigh  = vsup - 0.35
set vsup_s  = "$&vsup"
set vmid_s  = "$&vmid_v"
set vlow_s  = "$&vlow"
set vhigh_s = "$&vhigh"
print vsup vmid_v

* ------------------------------------------------------------------------------
* Disabled
* ------------------------------------------------------------------------------

* The ladder stays up, so trk must sit on vmid through the centring switch.
alter ven dc = 0
op
let current_off_na = -i(vvt)*1e9
let trk_off_mv     = abs(v(trk) - v(vmid))*1e3
print current_off_na trk_off_mv
if trk_off_mv gt 5
  echo "error: trk is $&trk_off_mv mV from vmid with en low"
end
alter ven dc = $vsup_s

* ------------------------------------------------------------------------------
* Tracking rate, both signs
* ------------------------------------------------------------------------------

* Centred until 3 us, then 20 mV above vmid from 4 us and 20 mV below from
* 24 us. Each slope is read over 14 us, about 7 mV of trk.
alter @vcentre[pwl] = [ 0 $vsup_s 3u $vsup_s 3.01u 0 ]
alter @vdv[pwl]     = [ 0 0 4u 0 4.01u 0.02 24u 0.02 24.01u -0.02 ]
tran 20n 40u 0 20n

let up_a  = -1e30
let up_b  = -1e30
let dn_a  = -1e30
let dn_b  = -1e30
let i_trk = -1e30
meas tran up_a find v(trk) at=6u
meas tran up_b find v(trk) at=20u
meas tran dn_a find v(trk) at=26u
meas tran dn_b find v(trk) at=40u
meas tran i_trk avg i(vvt) from=8u to=20u
set track_ua = -1
let rate_ok = (up_a gt -1e29) and (up_b gt -1e29) and (dn_a gt -1e29) and (dn_b gt -1e29)
if rate_ok
  let kt_up   = (up_b - up_a)/14e-6/0.02
  let kt_down = (dn_b - dn_a)/14e-6/(-0.02)
  let kt_per_s = kt_up
  if kt_down lt kt_up
    let kt_per_s = kt_down
  end
  let kt_ratio = kt_up/kt_down
  let ft_khz   = kt_per_s*0.8/(2*pi*0.6)/1e3
  let offset_mv = 20*(kt_up - kt_down)/(kt_up + kt_down)
  print kt_up kt_down kt_per_s kt_ratio ft_khz offset_mv
  if kt_per_s le 0
    echo "error: trk does not follow the sign of vctrl - vmid"
  end
else
  echo "error: the rate run lacks a trk sample"
end
if i_trk gt -1e29
  let itrk_ua = -i_trk*1e6
  set track_ua = "$&itrk_ua"
end

* ------------------------------------------------------------------------------
* Hold droop and kick
* ------------------------------------------------------------------------------

* trk is preloaded and released while tracking with vctrl on vmid. hold is
* high from 1.5 to 12.5 us, and vctrl steps 0.2 V away from vmid inside it,
* so the transconductor is driven hard while it is isolated.
alter @vcentre[pwl] = [ 0 0 1 0 ]
alter @vpre_on[pwl] = [ 0 1 0.5u 1 0.51u 0 ]
alter @vhold[pwl]   = [ 0 0 1.5u 0 1.51u $vsup_s 12.5u $vsup_s 12.51u 0 ]
set droop_max = 0
set kick_max  = 0
set hold_ua   = 0
set hold_runs = 0
foreach level $vlow_s $vmid_s $vhigh_s
  alter vpre_lv dc = $level
  foreach swing 0.2 -0.2
    alter @vdv[pwl] = [ 0 0 1.7u 0 1.71u $swing 12.3u $swing 12.31u 0 ]
    tran 10n 14u 0 10n
    let k_a = -1e30
    let k_b = -1e30
    let h_a = -1e30
    let h_b = -1e30
    let f_a = -1e30
    let f_b = -1e30
    let i_h = -1e30
    meas tran k_a find v(trk) at=1.4u
    meas tran k_b find v(trk) at=1.9u
    meas tran h_a find v(trk) at=2u
    meas tran h_b find v(trk) at=12u
    meas tran f_a find v(trk) at=12.4u
    meas tran f_b find v(trk) at=13u
    meas tran i_h avg i(vvt) from=3u to=11u
    let ok = (k_a gt -1e29) and (k_b gt -1e29) and (h_a gt -1e29) and (h_b gt -1e29)
    let ok = ok and (f_a gt -1e29) and (f_b gt -1e29) and (i_h gt -1e29)
    if ok
      let droop     = abs(h_b - h_a)*1e3
      let kick_rise = abs(k_b - k_a)*1e3
      let kick_fall = abs(f_b - f_a)*1e3
      let ih_ua     = -i_h*1e6
      echo "hold from $level V, vctrl - vmid $swing V: droop $&droop mV, kick $&kick_rise mV rising, $&kick_fall mV falling"
      if droop gt $droop_max
        set droop_max = "$&droop"
      end
      if kick_rise gt $kick_max
        set kick_max = "$&kick_rise"
      end
      if kick_fall gt $kick_max
        set kick_max = "$&kick_fall"
      end
      if ih_ua gt $hold_ua
        set hold_ua = "$&ih_ua"
      end
      let runs = $hold_runs + 1
      set hold_runs = "$&runs"
    else
      echo "error: the hold run from $level V lacks a trk sample"
    end
  end
end
if $hold_runs = 6
  let hold_droop_mv = $droop_max
  let hold_kick_mv  = $kick_max
  print hold_droop_mv hold_kick_mv
end
alter @vhold[pwl]   = [ 0 0 1 0 ]

* ------------------------------------------------------------------------------
* Centring
* ------------------------------------------------------------------------------

* centre rises 1 us after the preload from either end of the range. trk is
* read 1.9 us later, when the sequencer's first search count starts, and
* again 4 us later, settled. The power-up run raises both enables with
* centre high and reads trk 2.56 us after them, at the end of the bias wait
* and the search settling, and 4 us after them.
alter @vcentre[pwl] = [ 0 0 1u 0 1.01u $vsup_s 5.2u $vsup_s 5.21u 0 ]
alter @vpre_on[pwl] = [ 0 1 1u 1 1.01u 0 ]
alter @vdv[pwl]     = [ 0 0 1 0 ]
set release_max = 0
set vmid_max    = 0
set centre_max  = 0
set first_max   = 0
set centre_ua   = 0
set centre_runs = 0
foreach level $vlow_s $vhigh_s
  alter vpre_lv dc = $level
  tran 10n 6u 0 10n
  let c_f = -1e30
  let c_t = -1e30
  let c_m = -1e30
  let c_r = -1e30
  let i_c = -1e30
  meas tran c_f find v(trk) at=2.9u
  meas tran c_t find v(trk) at=5u
  meas tran c_m find v(vmid) at=5u
  meas tran c_r find v(trk) at=5.7u
  meas tran i_c avg i(vvt) from=4.5u to=5.1u
  let vmid_dev = abs(v(vmid) - $vmid_s)*1e3
  let d_v = -1e30
  meas tran d_v max vmid_dev from=0.9u to=6u
  if d_v gt -1e29
    if d_v gt $vmid_max
      set vmid_max = "$&d_v"
    end
  else
    set vmid_max = -1
  end
  if (c_f gt -1e29) and (c_t gt -1e29) and (c_m gt -1e29) and (c_r gt -1e29) and (i_c gt -1e29)
    let first   = abs(c_f - c_m)*1e3
    let err     = abs(c_t - c_m)*1e3
    let release = abs(c_r - c_t)*1e3
    let ic_ua   = -i_c*1e6
    echo "centring from $level V: $&first mV after 1.9 us, $&err mV after 4 us, $&release mV step as centre falls"
    if release gt $release_max
      set release_max = "$&release"
    end
    if first gt $first_max
      set first_max = "$&first"
    end
    if err gt $centre_max
      set centre_max = "$&err"
    end
    if ic_ua gt $centre_ua
      set centre_ua = "$&ic_ua"
    end
    let runs = $centre_runs + 1
    set centre_runs = "$&runs"
  else
    echo "error: the centring run from $level V lacks a sample"
  end
end

alter @vpre_on[pwl] = [ 0 0 1 0 ]
alter @vcentre[pwl] = [ 0 $vsup_s 1 $vsup_s ]
alter @ven[pwl]     = [ 0 0 100n 0 101n $vsup_s ]
alter @ven_b[pwl]   = [ 0 0 100n 0 101n $vsup_s ]
tran 10n 4.2u 0 10n
let c_f  = -1e30
let c_fm = -1e30
let c_t  = -1e30
let c_m  = -1e30
meas tran c_f find v(trk) at=2.66u
meas tran c_fm find v(vmid) at=2.66u
meas tran c_t find v(trk) at=4.1u
meas tran c_m find v(vmid) at=4.1u
if (c_f gt -1e29) and (c_fm gt -1e29) and (c_t gt -1e29) and (c_m gt -1e29)
  let first = abs(c_f - c_fm)*1e3
  let err   = abs(c_t - c_m)*1e3
  echo "centring from power-up: $&first mV after 2.56 us, $&err mV after 4 us"
  if first gt $first_max
    set first_max = "$&first"
  end
  if err gt $centre_max
    set centre_max = "$&err"
  end
  let runs = $centre_runs + 1
  set centre_runs = "$&runs"
else
  echo "error: the power-up run lacks a sample"
end
if $centre_runs = 3
  let centre_error_mv = $centre_max
  let centre_first_mv   = $first_max
  let centre_release_mv = $release_max
  print centre_error_mv centre_first_mv centre_release_mv
end

* vmid's largest excursion from its operating point as centre rises and falls
if $vmid_max ge 0
  let vmid_step_mv = $vmid_max
  print vmid_step_mv
else
  echo "error: a centring run lacks vmid"
end
alter @ven[pwl]     = [ 0 $vsup_s 1 $vsup_s ]
alter @ven_b[pwl]   = [ 0 $vsup_s 1 $vsup_s ]

* ------------------------------------------------------------------------------
* Range
* ------------------------------------------------------------------------------

* From 0.15 V inside either end, 0.3 V of vctrl - vmid drives trk for 40 us.
alter @vcentre[pwl] = [ 0 0 1 0 ]
alter @vpre_on[pwl] = [ 0 1 0.5u 1 0.51u 0 ]
let lo_start = $vlow_s + 0.15
set lo_start_s = "$&lo_start"
alter vpre_lv dc = $lo_start_s
alter @vdv[pwl] = [ 0 0 0.5u 0 0.51u -0.3 ]
tran 40n 40u 0 40n
let r_lo = -1e30
meas tran r_lo find v(trk) at=40u
if r_lo gt -1e29
  let trk_low_v = r_lo
  print trk_low_v
else
  echo "error: the low range run lacks a sample"
end

let hi_start = $vhigh_s - 0.15
set hi_start_s = "$&hi_start"
alter vpre_lv dc = $hi_start_s
alter @vdv[pwl] = [ 0 0 0.5u 0 0.51u 0.3 ]
tran 40n 40u 0 40n
let r_hi = -1e30
meas tran r_hi find v(trk) at=40u
if r_hi gt -1e29
  let trk_high_v     = r_hi
  let trk_headroom_v = $vsup_s - r_hi
  print trk_high_v trk_headroom_v
else
  echo "error: the high range run lacks a sample"
end

* ------------------------------------------------------------------------------
* Current
* ------------------------------------------------------------------------------

* The largest of tracking, hold and settled centring
if ($track_ua gt 0) and ($hold_runs = 6) and ($centre_runs = 3)
  let current_ua = $track_ua
  if $hold_ua gt current_ua
    let current_ua = $hold_ua
  end
  if $centre_ua gt current_ua
    let current_ua = $centre_ua
  end
  print current_ua
  echo "current by mode: tracking $track_ua uA, hold $hold_ua uA, centring $centre_ua uA"
else
  echo "error: a current sample is missing"
end
.endc
.end
