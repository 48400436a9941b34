* Trim code search at 27 C and 1.8 V, then the corner response at that code
.control
set num_threads=1

* The filter's cutoffs are the target, unless the deck names its own
if $?trim_target
else
  set trim_target = 5e6
end

op
let vsup_now = v(vdd)
set vsup_corner = "$&vsup_now"

* The die is trimmed once, at room temperature and nominal supply, and keeps
* that code at every corner. Both ranges share the one code. A deck that sets
* trim_at_corner searches at the corner's own supply and temperature instead,
* as the tuning loop does.
if $?trim_at_corner
  set vsup = $vsup_corner
else
  alterparam vdd=1.8
  reset
  option temp=27
  set vsup = 1.8
end
save v(outp) v(outn)

* Walk from the nominal code toward the target. Each range's error falls as
* the code rises, so the worse of the two has one minimum over the codes.
set code = 4
set direction = 0
set best_code = -1
set best_worse = 1e9
set walking = 1
while $walking = 1
  let bit2 = floor($code/4)
  let bit1 = floor(($code - 4*bit2)/2)
  let bit0 = $code - 4*bit2 - 2*bit1
  alter vtrim2 dc = bit2*$vsup
  alter vtrim1 dc = bit1*$vsup
  alter vtrim0 dc = bit0*$vsup
  foreach rng 0 1
    alter vrange dc = $rng*$vsup
    ac lin 1 10k 10k
    let gain_ref = db(v(outp) - v(outn))
    let level_3db = mean(gain_ref) - 3
    set level_3db = "$&level_3db"
    destroy all

    * A narrow sweep around the target places the -3 dB point, and a wide
    * one finds a cutoff that lies outside it.
    let f_start = $trim_target/2/(1 + $rng)
    let f_stop = $trim_target*2/(1 + $rng)
    ac dec 80 $&f_start $&f_stop
    let gain_db = db(v(outp) - v(outn))
    let f_3db = -1
    meas ac f_3db when gain_db=$level_3db fall=1
    if f_3db <= 0
      destroy all
      ac dec 40 10k 40meg
      let gain_db = db(v(outp) - v(outn))
      let f_3db = -1
      meas ac f_3db when gain_db=$level_3db fall=1
    end
    if f_3db <= 0
      echo "Error: no -3 dB point at code $code, range $rng"
      quit 1
    end
    let f_nominal = $trim_target/(1 + $rng)
    let error_pct = 100*(f_3db/f_nominal - 1)
    set error_{$rng} = "$&error_pct"
    destroy all
  end

  let worse = abs($error_0)
  let larger = $error_0
  if abs($error_1) > worse
    let worse = abs($error_1)
    let larger = $error_1
  end
  if worse < $best_worse
    set best_worse = "$&worse"
    set best_code = $code
    set search_error_0 = $error_0
    set search_error_1 = $error_1
    * a cutoff above target wants more resistance, a higher code
    if $direction = 0
      if larger > 0
        set direction = 1
      else
        set direction = -1
      end
    end
    let next = $code + $direction
    if next < 0 | next > 7
      set walking = 0
    else
      set code = "$&next"
    end
  else
    set walking = 0
  end
end

echo "trim_code = $best_code"
echo "trim_error_5m_pct = $search_error_0"
echo "trim_error_2m5_pct = $search_error_1"

* Back to the corner: the searched code in full, then the nominal code 4
alterparam vdd=$vsup_corner
reset
set vsup = $vsup_corner
set pick = 0
foreach code $best_code 4
  let bit2 = floor($code/4)
  let bit1 = floor(($code - 4*bit2)/2)
  let bit0 = $code - 4*bit2 - 2*bit1
  alter vtrim2 dc = bit2*$vsup
  alter vtrim1 dc = bit1*$vsup
  alter vtrim0 dc = bit0*$vsup
  foreach rng 0 1
    alter vrange dc = $rng*$vsup
    let f_nominal = $trim_target/(1 + $rng)
    ac dec 100 10k 20meg
    let gain_db = db(v(outp) - v(outn))
    let gain_dc = gain_db[0]
    let level_3db = gain_dc - 3
    let f_3db = -1
    meas ac f_3db when gain_db=$&level_3db fall=1
    if f_3db <= 0
      echo "Error: no -3 dB point at code $code, range $rng"
      quit 1
    end
    let error_pct = 100*(f_3db/f_nominal - 1)
    let f_mhz = f_3db/1e6
    set fc_{$pick}_{$rng} = "$&f_mhz"
    set corner_error_{$pick}_{$rng} = "$&error_pct"

    if $pick = 0
      let gain_top = -1e9
      let gain_bottom = 1e9
      let gain_stop = 1e9
      let gain_edge = 1e9
      meas ac gain_top max gain_db from=10k to=$&f_nominal*0.8
      meas ac gain_bottom min gain_db from=10k to=$&f_nominal*0.8
      meas ac gain_edge find gain_db at=$&f_nominal*0.8
      meas ac gain_stop find gain_db at=$&f_nominal*2
      if gain_top < -1e8 | gain_bottom > 1e8 | gain_edge > 1e8 | gain_stop > 1e8
        echo "Error: passband or stopband measure failed at code $code, range $rng"
        quit 1
      end
      let ripple = gain_top - gain_dc
      * max and min see only sweep points, so the band edge is read apart
      if gain_dc - gain_bottom > ripple
        let ripple = gain_dc - gain_bottom
      end
      if abs(gain_edge - gain_dc) > ripple
        let ripple = abs(gain_edge - gain_dc)
      end
      let atten = gain_dc - gain_stop
      set ripple_{$pick}_{$rng} = "$&ripple"
      set atten_{$pick}_{$rng} = "$&atten"
    end
    destroy all
  end
  set pick = 1
end

echo "corner_error_5m_pct = $corner_error_0_0"
echo "corner_error_2m5_pct = $corner_error_0_1"

* Leave the circuit at the corner, searched code, 5 MHz range, every node saved
let bit2 = floor($best_code/4)
let bit1 = floor(($best_code - 4*bit2)/2)
let bit0 = $best_code - 4*bit2 - 2*bit1
alter vtrim2 dc = bit2*$vsup
alter vtrim1 dc = bit1*$vsup
alter vtrim0 dc = bit0*$vsup
alter vrange dc = 0
delete all
op
.endc
