* bhira-mux core on-resistance
.include cells/bhira_bias.spice
.include cells/bhira_core.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* pin drivers from kit buffers
* Reset at 1 us, static select at 1.5 us, HON dropped a cycle before the deselect at 25.1 us,
* dynamic select at 28 us.
VSETIN SETIN 0 PWL(0 0 1500n 0 1501n {vdd} 1680n {vdd} 1681n 0 28000n 0 28001n {vdd} 28180n {vdd} 28181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 25100n 0 25101n {vdd} 25140n {vdd} 25141n 0)
VHONIN HONIN 0 PWL(0 0 1700n 0 1701n {vdd} 25060n {vdd} 25061n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF 0 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* bus stepped 0.5 to 4.5 V in each mode
VBUS SRC 0 PWL(0n 2.5 4000n 2.5 4020n 0.5 8000n 0.5 8020n 1.5 12000n 1.5 12020n 2.5 16000n 2.5 16020n 3.5 20000n
+ 3.5 20020n 4.5 24000n 4.5 24020n 2.5 30000n 2.5 30020n 0.5 34000n 0.5 34020n 1.5 38000n 1.5 38020n
+ 2.5 42000n 2.5 42020n 3.5 46000n 3.5 46020n 4.5 50000n 4.5 50020n 2.5)
XBUS SRC BUS 0 bhira_bus

* test current at each level, +100 uA then -100 uA
* The difference of the two halves cancels the small drain-to-drain current that flows with no test current.
ITEST 0 XDCR PWL(0n 0 5000n 0 5100n 100u 6500n 100u 6600n -100u 8000n -100u 8100n 0 9000n 0 9100n 100u 10500n 100u
+ 10600n -100u 12000n -100u 12100n 0 13000n 0 13100n 100u 14500n 100u 14600n -100u 16000n -100u 16100n
+ 0 17000n 0 17100n 100u 18500n 100u 18600n -100u 20000n -100u 20100n 0 21000n 0 21100n 100u 22500n
+ 100u 22600n -100u 24000n -100u 24100n 0 31000n 0 31100n 100u 32500n 100u 32600n -100u 34000n -100u
+ 34100n 0 35000n 0 35100n 100u 36500n 100u 36600n -100u 38000n -100u 38100n 0 39000n 0 39100n 100u
+ 40500n 100u 40600n -100u 42000n -100u 42100n 0 43000n 0 43100n 100u 44500n 100u 44600n -100u 46000n
+ -100u 46100n 0 47000n 0 47100n 100u 48500n 100u 48600n -100u 50000n -100u 50100n 0)

XEL XDCR 0 bhira_element
XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
set failed = 0
save v(XDCR) v(BUS)
echo "core_ron: transient to 51 us"
tran 10n 51u
let across = v(XDCR) - v(BUS)

* take each mode's worst level
let max_ohm = 0
foreach start 4 30
  set mode = static
  if $start = 30
    set mode = dynamic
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
      echo "core_ron: $mode measure at offset $offset us failed"
      set failed = 1
    end
    let ohm = abs(plus - minus)/200e-6
    let level = 0.5 + $offset/4
    echo "core_ron: $mode level $&level V, $&ohm ohm"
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
