bhira-mux on-resistance
.include cells/bhira_bias.spice
.include cells/bhira_switch.spice
.include cells/bhira_clamp.spice
.include cells/bhira_driver.spice
.include cells/bhira_core.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* pins, bus steps, test current and element
.include benches/common/ron_sweep.spice

XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
set failed = 0
save v(XDCR) v(BUS)
echo "ron: transient to 249 us"
tran 10n 249u
let across = v(XDCR) - v(BUS)

* take each window's worst level
let max_ohm = 0
foreach start 4 30 228
  set mode = static
  if $start = 30
    set mode = dynamic
  end
  if $start = 228
    set mode = droop
  end
  let worst = 0
  foreach offset 0 4 8 12 16
    let plus_time = ($start + $offset + 2.4)*1e-6
    let minus_time = ($start + $offset + 3.9)*1e-6
    let plus = 1e30
    let minus = 1e30
    meas tran plus find across at=$&plus_time
    meas tran minus find across at=$&minus_time
    if plus > 1e29 | minus > 1e29
      echo "ron: $mode measure at offset $offset us failed"
      set failed = 1
    end
    let ohm = abs(plus - minus)/200e-6
    let level = 0.5 + $offset/4
    echo "ron: $mode level $&level V, $&ohm ohm"
    if ohm > worst
      let worst = ohm
    end
  end
  echo "{$mode}_ohm = $&worst"
  if worst > max_ohm
    let max_ohm = worst
  end
end
if $failed = 1
  quit 1
end
echo "max_ohm = $&max_ohm"
.endc
.end
