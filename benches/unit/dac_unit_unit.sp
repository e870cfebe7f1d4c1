dac_unit unit bench: sampled error and reference settling of one unit

VDD vdd 0 {vdd}

* REFERENCES
VREFP refp_source 0 {vrefp}
RREFP refp_source refp 10
VREFN refn_source 0 {vrefn}
RREFN refn_source refn 10
VCMI vcmi 0 0.5 ; ideal stand-in, unit bench only

* INPUT, 5 MHZ FULL SCALE, SAMPLED 30 DEGREES PAST ITS ZERO CROSSINGS
VINP inp_source 0 sin(0.9 0.3 5e6 0 0 -60)
RINP inp_source inp 50
VINN inn_source 0 sin(0.9 -0.3 5e6 0 0 -60)
RINN inn_source inn 50

* PHASES
VPH1 ph1 0 pulse(0 {vdd} 2n 0.2n 0.2n 48.1n 100n) ; ideal stand-in, unit bench only
VPH1B ph1b 0 pulse({vdd} 0 2n 0.2n 0.2n 48.1n 100n) ; ideal stand-in, unit bench only
VPH1E ph1e 0 pulse(0 {vdd} 2n 0.2n 0.2n 47.8n 100n) ; ideal stand-in, unit bench only
VPH2 ph2 0 pulse(0 {vdd} 53n 0.2n 0.2n 46.8n 100n) ; ideal stand-in, unit bench only

* DECISIONS, D HIGH IN THE FIRST AND THIRD AMPLIFY PHASES
VDEC dec 0 pulse(0 {vdd} 52.8n 0.2n 0.2n 47.5n 100n) ; ideal stand-in, unit bench only
VD d 0 pwl(0 0 52.5n 0 52.7n {vdd} 152.5n {vdd} 152.7n 0 252.5n 0 252.7n {vdd} 352.5n {vdd} 352.7n 0) ; ideal stand-in, unit bench only
VDB db 0 pwl(0 {vdd} 52.5n {vdd} 52.7n 0 152.5n 0 152.7n {vdd} 252.5n {vdd} 252.7n 0 352.5n 0 352.7n {vdd}) ; ideal stand-in, unit bench only

* DEVICE UNDER TEST AND ITS DRIVERS
Xboot_p inp bsp ph1 ph1b vdd 0 bootstrap
Xboot_n inn bsn ph1 ph1b vdd 0 bootstrap
Xunit inp inn bsp bsn botp botn topp topn refp refn d db dec ph2 vdd 0 dac_unit

* TOP PLATES
XMreset_p topp ph1e vcmi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreset_n topn ph1e vcmi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCtop_p topp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCtop_n topn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

.tran 10p 400n

.control
set num_threads=1
save vdd inp inn botp botn refp refn topp topn
run
let bottom = v(botp) - v(botn)
let input = v(inp) - v(inn)

* SAMPLED ERROR JUST BEFORE EACH FALL OF PH1E
* A constant lag is a harmless delay, so the level-dependent part is printed apart from it.
let sample_err = 0
let lag_min = 1
let lag_max = -1
let slope_max = 0
let side_p = v(botp) - v(inp)
let side_n = v(botn) - v(inn)
let slope_p = deriv(v(inp))
let slope_n = deriv(v(inn))
foreach k 0 1 2 3
  let instant = $k*100e-9 + 49.95e-9
  meas tran held find bottom at=$&instant > /dev/null
  meas tran wanted find input at=$&instant > /dev/null
  let error = abs(held - wanted)
  let sample_err = (sample_err + error + abs(sample_err - error))/2
  meas tran error_p find side_p at=$&instant > /dev/null
  meas tran error_n find side_n at=$&instant > /dev/null
  meas tran rate_p find slope_p at=$&instant > /dev/null
  meas tran rate_n find slope_n at=$&instant > /dev/null
  let lag = -error_p/rate_p
  let lag_min = (lag_min + lag - abs(lag_min - lag))/2
  let lag_max = (lag_max + lag + abs(lag_max - lag))/2
  let lag = -error_n/rate_n
  let lag_min = (lag_min + lag - abs(lag_min - lag))/2
  let lag_max = (lag_max + lag + abs(lag_max - lag))/2
  let slope_max = (slope_max + abs(rate_p) + abs(slope_max - abs(rate_p)))/2
end
let sample_err_mv = sample_err*1e3
let sample_lag_ps = (lag_min + lag_max)/2*1e12
let lag_error_difference_mv = (lag_max - lag_min)*slope_max*1e3
echo "sample_err_mv = $&sample_err_mv"
echo "sample_lag_ps = $&sample_lag_ps"
echo "lag_error_difference_mv = $&lag_error_difference_mv"

* BOTTOM PLATES AT THE END OF AMPLIFY
let high_err = 0
let low_err = 0
let settle = 0
let high_p = abs(v(botp) - v(refp))
let low_n = abs(v(botn) - v(refn))
let low_p = abs(v(botp) - v(refn))
let high_n = abs(v(botn) - v(refp))
foreach k 0 1 2 3
  let start = $k*100e-9 + 53.1e-9
  let stop = $k*100e-9 + 99.9e-9
  if $k = 0 or $k = 2
    meas tran err_high find high_p at=$&stop > /dev/null
    meas tran err_low find low_n at=$&stop > /dev/null
    meas tran last_high when high_p=1e-4 fall=last from=$&start to=$&stop > /dev/null
    meas tran last_low when low_n=1e-4 fall=last from=$&start to=$&stop > /dev/null
  else
    meas tran err_high find high_n at=$&stop > /dev/null
    meas tran err_low find low_p at=$&stop > /dev/null
    meas tran last_high when high_n=1e-4 fall=last from=$&start to=$&stop > /dev/null
    meas tran last_low when low_p=1e-4 fall=last from=$&start to=$&stop > /dev/null
  end
  let high_err = (high_err + err_high + abs(high_err - err_high))/2
  let low_err = (low_err + err_low + abs(low_err - err_low))/2
  let took = last_high - start + 0.1e-9
  let settle = (settle + took + abs(settle - took))/2
  let took = last_low - start + 0.1e-9
  let settle = (settle + took + abs(settle - took))/2
end
let vrefp_err_mv = high_err*1e3
let vrefn_err_mv = low_err*1e3
let settle_ns = settle*1e9
echo "vrefp_err_mv = $&vrefp_err_mv"
echo "vrefn_err_mv = $&vrefn_err_mv"
echo "settle_ns = $&settle_ns"
.endc

.end
