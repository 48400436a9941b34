# ROSBIQ benches

Every bench drives the whole filter (`rosbiq_filter` as XDUT) from a DAC model of 1 kΩ per side centred on vcm, and loads each output with 10 kΩ to vcm and 2 pF to vss. The static pins, supplies and the 10 µA reference come from `benches/pins.inc`, the DUT, source resistors and load from `benches/fixture.inc`. Each deck prints its figures as `name = number` lines for signoff.

## Trim search

`benches/trim_search.ctl` is included by every deck that needs a trim code. It reads the corner supply from an operating point, moves to 1.8 V and 27 °C (`alterparam vdd=1.8`, `reset`, then `option temp=27`), and walks from code 4 toward the target: each range's error falls as the code rises, so the worse of the two ranges has one minimum over the codes, and the walk stops at the first code that is no better. Each -3 dB point is placed on 48 points from half to twice the target, with the DC gain read at 10 kHz, and a wide sweep runs only where the cutoff lies outside that span. The code whose worse range is closest to its nominal cutoff (5 MHz and 2.5 MHz) is kept for both ranges. It then returns to the corner supply and temperature and measures both ranges again at that code and at the nominal code 4, on 100 points a decade. The circuit is left at the corner, the searched code and the 5 MHz range. A deck may set `trim_target` before the include to search for another cutoff (the section bench uses S3's own -3 dB point, 1.514 f0). The search saves only outp and outn and destroys each plot after reading it.

The -3 dB point is taken against the gain at 10 kHz. Ripple is the largest deviation from that gain up to 0.8 of the nominal cutoff, and the band edge is read separately because `meas max` and `meas min` see only sweep points. On an ideal Butterworth section the band edge alone moved the ripple by 0.015 dB.

| Figure | Meaning |
|---|---|
| trim_code | searched code, 0 to 7 |
| trim_error_5m_pct, trim_error_2m5_pct | cutoff error of each range at the search conditions |
| corner_error_5m_pct, corner_error_2m5_pct | cutoff error of each range at the corner, same code |
| cm_s1_oa1_v ... cm_s3_oa2_v | op-amp output common modes at the measured operating point |

`benches/cm_check.ctl` prints the six output common modes from the last point of the current plot and ends the run with an `Error:` line and exit code 1 where one is more than 50 mV from vcm. This catches an operating point that converged to the dead state with every output at 0 V.

## Measurement notes

- Noise is integrated by ngspice only up to the last sweep point. A decade sweep from 10 kHz stops short of 5 MHz (at 4.79 MHz with 50 points a decade), so the 100 kHz to 5 MHz band is swept linearly and the total is the power sum of the two bands.
- The res_high_po model makes full thermal noise. A 1.41/14.1 µm resistor at tt and 27 °C measured 3525.2 Ω in DC and the same 3525.2 Ω from its .noise density against 4kTR.
- With the stand-in filter (linear op-amp models, plain resistors) the noise bench gives 122.9 µVrms at 27 °C, against 122 µVrms from the hand estimate of the resistors alone.
- IM3 uses ngspice `fourier` at 200 kHz over the last 5 µs of a 10 µs run, with 1 ns maximum step and 4000 grid points. On the linear stand-in filter the products came out at -251 dBc, so numerical error does not limit the -60 dBc stretch row.

## Loop gain

The stability bench (`benches/stability.py`) is a command bench. For each op-amp it writes a deck with a renamed copy of the op-amp (`rosbiq_opamp_probe`), of its section and of the filter, and breaks the loop with Middlebrook's double injection (a series voltage source and a shunt current source, zero in DC). The op-amp's output stage drives new nets `outp_drv` and `outn_drv`, while the pins keep the section load and the common-mode sense elements on net `cmsense`. The break must sit on the op-amp side of the sense resistors, because the CMFB loop closes inside the op-amp and a break at the pins alone would leave it out (the CM loop gain then reads near zero). Differential injection (opposite signs on the two outputs) gives the differential loop, common injection the CM loop. The first deck searches the trim code and the other five hold it. On the transistor filter the bench takes about 8 minutes a corner on one core (tt, `make`). The phase margin is the least one over every unity crossing, for both ranges at the searched code. Each op-amp's differential loop gain at 1.4 MHz is printed as well.

## Tests

`pytest tests/` runs the decks in plain ngspice on ideal networks from `tests/cases/` (a Gm-C second-order section with the trim and range behaviour of the filter, and a two-pole op-amp). The run takes a few seconds. `make` installs pytest from requirements.txt.
