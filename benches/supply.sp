ROSBIQ supply current with the tuning loop idle, bias operating point, 5 MHz range
.include cells.inc
.include pins.inc
.include fixture.inc
.include nodeset.inc

Vdacp dacp vcm 0
Vdacn dacn vcm 0

* The idle tuning loop beside the core, on the core's ibias7 as in rosbiq_filter,
* held in reset with its clock stopped. The trim pins drive the sections directly
* here, which is what its mux gives them, and its code outputs carry only their
* wire loads, so the static current is the filter's.
Vauto auto 0 0
Vclk clk 0 0
Vrst rst_n 0 0
Vtune tune 0 0
XTUNE clk rst_n tune auto trim2 trim1 trim0 ibias7 vcm done code2 code1 code0 vdd vss rosbiq_tune
Cwire_code2 code2 vss 40f
Cwire_code1 code1 vss 40f
Cwire_code0 code0 vss 40f

.control
op
.endc
.include cm_check.ctl

.control
* bias mirror and tails, op-amp k takes ibiasK
set k = 1
foreach amp s1_oa1 s1_oa2 s2_oa1 s2_oa2 s3_oa1 s3_oa2
  let section = floor(($k + 1)/2)
  let stage = $k - 2*section + 2
  set section = "$&section"
  set stage = "$&stage"
  * The sections come extracted, where their op-amps' nets are flattened
  * (xoa1_tail), so this bench needs the layouts and stops on a schematic
  set path = "xs{$section}.xoa{$stage}_"
  let bias_ua = 1e6*@m.xdut.xbias.xmcas{$k}.msky130_fd_pr__nfet_01v8[id]
  let out_mv = 1e3*(@m.xdut.xbias.xmout{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmout{$k}.msky130_fd_pr__nfet_01v8[vdsat])
  let cas_mv = 1e3*(@m.xdut.xbias.xmcas{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmcas{$k}.msky130_fd_pr__nfet_01v8[vdsat])
  * tails sit on vss, so their node voltage is their vds
  let tail_mv = 1e3*v(xdut.{$path}tail)
  let cmtail_mv = 1e3*v(xdut.{$path}cmtail)
  echo "bias_ua_{$amp} = $&bias_ua"
  echo "mirror_out_margin_mv_{$amp} = $&out_mv"
  echo "mirror_cas_margin_mv_{$amp} = $&cas_mv"
  echo "tail_vds_mv_{$amp} = $&tail_mv"
  echo "cmtail_vds_mv_{$amp} = $&cmtail_mv"
  let k_next = $k + 1
  set k = "$&k_next"
end
let iref_pin = v(iref)
echo "iref_pin_v = $&iref_pin"

* Idle current from a transient, since a failed operating point would pass
* silently as a transient one
tran 10n 2u
let idd_avg = 1
meas tran idd_avg avg i(vdd) from=1u to=2u
if idd_avg >= 0
  echo "Error: no supply current measured"
  quit 1
end
let idd_ma = -1e3*idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
