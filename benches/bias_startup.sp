* bhira-mux bias start-up under the leg load of two cores
.include cells/bhira_bias.spice

* unit leg of the core's driver, as the load sees it
.subckt bias_load_leg D NBIAS VSS
XM D NBIAS S VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XR S VSS VSS sky130_fd_pr__res_high_po_0p69 l=60
.ends bias_load_leg

* supply ramps
* Both supplies start at 1 us and ramp together, because the reference runs on VDD alone.
.param tr=1u t1=1u
VHV VHV 0 PWL(0 0 {t1} 0 {t1 + tr} {vhv})
VDD VDD 0 PWL(0 0 {t1} 0 {t1 + tr} {vdd})

* drain supply of the measured leg, a copy of VDD
VLEG LEG 0 PWL(0 0 {t1} 0 {t1 + tr} {vdd})

XDUT NBIAS VHV VDD 0 bhira_bias

* leg gates of two cores, 22 each, one of them measured
XLEGM LEG NBIAS 0 bias_load_leg
XLEG1 VDD NBIAS 0 bias_load_leg
XLEG2 VDD NBIAS 0 bias_load_leg
XLEG3 VDD NBIAS 0 bias_load_leg
XLEG4 VDD NBIAS 0 bias_load_leg
XLEG5 VDD NBIAS 0 bias_load_leg
XLEG6 VDD NBIAS 0 bias_load_leg
XLEG7 VDD NBIAS 0 bias_load_leg
XLEG8 VDD NBIAS 0 bias_load_leg
XLEG9 VDD NBIAS 0 bias_load_leg
XLEG10 VDD NBIAS 0 bias_load_leg
XLEG11 VDD NBIAS 0 bias_load_leg
XLEG12 VDD NBIAS 0 bias_load_leg
XLEG13 VDD NBIAS 0 bias_load_leg
XLEG14 VDD NBIAS 0 bias_load_leg
XLEG15 VDD NBIAS 0 bias_load_leg
XLEG16 VDD NBIAS 0 bias_load_leg
XLEG17 VDD NBIAS 0 bias_load_leg
XLEG18 VDD NBIAS 0 bias_load_leg
XLEG19 VDD NBIAS 0 bias_load_leg
XLEG20 VDD NBIAS 0 bias_load_leg
XLEG21 VDD NBIAS 0 bias_load_leg
XLEG22 VDD NBIAS 0 bias_load_leg
XLEG23 VDD NBIAS 0 bias_load_leg
XLEG24 VDD NBIAS 0 bias_load_leg
XLEG25 VDD NBIAS 0 bias_load_leg
XLEG26 VDD NBIAS 0 bias_load_leg
XLEG27 VDD NBIAS 0 bias_load_leg
XLEG28 VDD NBIAS 0 bias_load_leg
XLEG29 VDD NBIAS 0 bias_load_leg
XLEG30 VDD NBIAS 0 bias_load_leg
XLEG31 VDD NBIAS 0 bias_load_leg
XLEG32 VDD NBIAS 0 bias_load_leg
XLEG33 VDD NBIAS 0 bias_load_leg
XLEG34 VDD NBIAS 0 bias_load_leg
XLEG35 VDD NBIAS 0 bias_load_leg
XLEG36 VDD NBIAS 0 bias_load_leg
XLEG37 VDD NBIAS 0 bias_load_leg
XLEG38 VDD NBIAS 0 bias_load_leg
XLEG39 VDD NBIAS 0 bias_load_leg
XLEG40 VDD NBIAS 0 bias_load_leg
XLEG41 VDD NBIAS 0 bias_load_leg
XLEG42 VDD NBIAS 0 bias_load_leg
XLEG43 VDD NBIAS 0 bias_load_leg

.control
set num_threads=1
set settle_worst = 0
foreach ramp 1e-6 100e-6
  alterparam tr = $ramp
  reset
  save i(VLEG) v(VDD) v(VHV) v(NBIAS)

  * Run 40 us past the ramp, twice the specification's limit.
  let t_ramp_end = 1e-6 + $ramp
  let t_stop = t_ramp_end + 40e-6
  let t_step = 50e-9
  echo "bias_startup: ramp $ramp s, transient to $&t_stop s"
  tran 10n $&t_stop 0 $&t_step

  * supplies in range, at the lower ends of the specification's ranges
  let t_vdd = -1
  let t_vhv = -1
  meas tran t_vdd when v(VDD)=1.619 rise=1
  meas tran t_vhv when v(VHV)=8.999 rise=1
  if t_vdd < 0 | t_vhv < 0
    echo "bias_startup: a supply never reached its range (VDD at $&t_vdd s, VHV at $&t_vhv s)"
    quit 1
  end
  let t_in = t_vdd
  if t_vhv > t_in
    let t_in = t_vhv
  end

  * final current of the measured leg over the last 2 us
  let ileg = -i(VLEG)
  let t_final = t_stop - 2e-6
  let ifinal = -1
  let imax = -1
  meas tran ifinal avg ileg from=$&t_final to=$&t_stop
  meas tran imax max ileg from=$&t_in to=$&t_stop
  if ifinal < 0 | imax < 0
    echo "bias_startup: the final or peak leg current was not measured"
    quit 1
  end

  * The band test cannot tell a dead reference from a settled one, so a final current
  * under 0.2 uA counts as no start and reports the whole observed time.
  let observed = (t_stop - t_in) * 1e6
  if ifinal < 0.2e-6
    echo "bias_startup: no start, leg current $&ifinal A after $&observed us"
    let settle = observed
  else
    let ilow = 0.95 * ifinal
    let ihigh = 1.05 * ifinal
    let tlow = -1
    meas tran tlow when ileg=$&ilow cross=last
    if tlow < 0
      echo "bias_startup: the leg current never crossed 95 % of its final value"
      quit 1
    end
    let tlast = tlow
    if imax > ihigh
      let thigh = -1
      meas tran thigh when ileg=$&ihigh cross=last
      if thigh < 0
        echo "bias_startup: the leg current overshoot was not timed"
        quit 1
      end
      if thigh > tlast
        let tlast = thigh
      end
    end
    let settle = (tlast - t_in) * 1e6
    if settle < 0
      let settle = 0
    end
  end

  let ifinal_ua = ifinal * 1e6
  let peak_ua = imax * 1e6
  let nbias_v = -1
  meas tran nbias_v avg v(NBIAS) from=$&t_final to=$&t_stop
  if nbias_v < 0
    echo "bias_startup: NBIAS was not measured"
    quit 1
  end
  echo "bias_startup: ramp $ramp s: settle $&settle us after both supplies in range, leg current $&ifinal_ua uA (peak $&peak_ua uA), NBIAS $&nbias_v V"
  if $ramp = 1e-6
    echo "settle_fast_ramp_us = $&settle"
  else
    echo "settle_slow_ramp_us = $&settle"
  end
  if settle > $settle_worst
    set settle_worst = $&settle
  end
end
echo "settle_us = $settle_worst"
.endc
.end
