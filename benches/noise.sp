ROSBIQ integrated output noise, 5 MHz range
.include cells.inc
.include pins.inc
.include fixture.inc
.include nodeset.inc

Vdacp dacp vcm dc 0 ac 0.5
Vdacn dacn vcm dc 0 ac 0.5 180

.include trim_search.ctl
.include cm_check.ctl

.control
* A decade sweep from 10 kHz lands on 100 kHz but not on 5 MHz, and ngspice
* integrates only to the last point, so the upper band is swept linearly.
noise v(outp,outn) vdacp dec 50 10k 100k
let band_uv = 1e6*onoise_total
set noise_low = "$&band_uv"
noise v(outp,outn) vdacp lin 491 100k 5meg
let band_uv = 1e6*onoise_total
set noise_high = "$&band_uv"

let noise_uv = sqrt($noise_low^2 + $noise_high^2)
echo "noise_uvrms = $&noise_uv"
echo "noise_10k_100k_uvrms = $noise_low"
echo "noise_100k_5m_uvrms = $noise_high"
.endc
.end
