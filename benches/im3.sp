ROSBIQ two-tone IM3, 1.0 and 1.2 MHz, 5 MHz range
.include cells.inc
.include pins.inc
.include fixture.inc
.include nodeset.inc

* 150 mV differential per tone, 300 mV differential peak in all
Vdacp1 dacp tone_p dc 0 ac 0.5 sin(0 0.075 1meg)
Vdacp2 tone_p vcm sin(0 0.075 1.2meg)
Vdacn1 dacn tone_n dc 0 ac 0.5 180 sin(0 -0.075 1meg)
Vdacn2 tone_n vcm sin(0 -0.075 1.2meg)

.include trim_search.ctl
.include cm_check.ctl

.control
set fourgridsize = 4000
save v(outp) v(outn)
* a 2 ns step is 400 points a period of the higher tone
tran 2n 10u 4.99u 2n
fourier 200k v(outp)-v(outn)

* The tones are harmonics 5 and 6 of the 5 us common period, the products 4 and 7
let spectrum = fourier11[1]
let tone_small = spectrum[5]
if spectrum[6] < tone_small
  let tone_small = spectrum[6]
end
let im3_low_dbc = db(spectrum[4]/tone_small)
let im3_high_dbc = db(spectrum[7]/tone_small)
let im3_dbc = im3_low_dbc
if im3_high_dbc > im3_dbc
  let im3_dbc = im3_high_dbc
end
echo "im3_low_dbc = $&im3_low_dbc"
echo "im3_high_dbc = $&im3_high_dbc"
echo "im3_dbc = $&im3_dbc"
.endc
.end
