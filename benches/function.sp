ROSBIQ 1 MHz tone gain, 600 mVpp differential, 5 MHz range
.include cells.inc
.include pins.inc
.include fixture.inc
.include nodeset.inc

Vdacp dacp vcm dc 0 ac 0.5 sin(0 0.15 1meg)
Vdacn dacn vcm dc 0 ac 0.5 180 sin(0 -0.15 1meg)

.include trim_search.ctl
.include cm_check.ctl

.control
set fourgridsize = 2000
save v(outp) v(outn)
tran 2n 4u 2.99u 2n
fourier 1meg v(outp)-v(outn)

* Gain against the open-circuit DAC amplitude of 0.3 V differential
let spectrum = fourier11[1]
let gain_db = db(spectrum[1]/0.3)
echo "gain_db = $&gain_db"
.endc
.end
