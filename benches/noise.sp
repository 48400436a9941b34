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

* Each band is integrated here from the spectrum. ngspice's own onoise_total
* overflows to NaN when a shorted dummy's density drops to exactly zero
* between two close points, as it did with all three sections extracted.
setplot previous
let power = onoise_spectrum*onoise_spectrum
let area = integ(power)
let band_uv = 1e6*sqrt(area[length(area) - 1])
set noise_low = "$&band_uv"

* spot densities on sweep points: 10 kHz and 100 kHz here
let density_nv = 1e9*onoise_spectrum[0]
set density_10k = "$&density_nv"
let density_nv = 1e9*onoise_spectrum[50]
set density_100k = "$&density_nv"
set wr_singlescale
wrdata noise_density_low.txt onoise_spectrum
setplot next

noise v(outp,outn) vdacp lin 491 100k 5meg
setplot previous
let power = onoise_spectrum*onoise_spectrum
let area = integ(power)
let band_uv = 1e6*sqrt(area[length(area) - 1])
set noise_high = "$&band_uv"

* 1 MHz and 4 MHz are points 90 and 390 of the 10 kHz steps
let density_nv = 1e9*onoise_spectrum[90]
set density_1m = "$&density_nv"
let density_nv = 1e9*onoise_spectrum[390]
set density_4m = "$&density_nv"
wrdata noise_density_high.txt onoise_spectrum
setplot next

let noise_uv = sqrt($noise_low^2 + $noise_high^2)
echo "noise_uvrms = $&noise_uv"
echo "noise_10k_100k_uvrms = $noise_low"
echo "noise_100k_5m_uvrms = $noise_high"
echo "density_10k_nv = $density_10k"
echo "density_100k_nv = $density_100k"
echo "density_1m_nv = $density_1m"
echo "density_4m_nv = $density_4m"
.endc
.end
