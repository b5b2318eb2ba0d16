* bhira-mux on-resistance against signal level
.include cells/bhira_bias.spice
.include cells/bhira_switch.spice
.include cells/bhira_clamp.spice
.include cells/bhira_driver.spice
.include cells/bhira_core.spice
.include benches/common/loads.spice

* supplies
VHV VHV 0 {vhv}
VDD VDD 0 {vdd}

* sequencer pulses through kit buffers
* Reset at 1 us and a static select at 1.5 us. HON drops a cycle before the
* deselect at 72.2 us, and the dynamic select at 76 us carries no hold current.
VSETIN SETIN 0 PWL(0 0 1500n 0 1501n {vdd} 1680n {vdd} 1681n 0 76000n 0 76001n {vdd} 76180n {vdd} 76181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 72200n 0 72201n {vdd} 72240n {vdd} 72241n 0)
VHONIN HONIN 0 PWL(0 0 1700n 0 1701n {vdd} 72160n {vdd} 72161n 0)
VHOFFIN HOFFIN 0 0
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* bus stepped 0.5 to 4.5 V in 0.25 V steps of 4 us, static from 4 us, dynamic from 80 us
VBUS SRC 0 PWL(0 2.5 4000n 2.5 4020n 0.5 8000n 0.5 8020n 0.75 12000n 0.75 12020n 1.0 16000n 1.0
+ 16020n 1.25 20000n 1.25 20020n 1.5 24000n 1.5 24020n 1.75 28000n 1.75 28020n 2.0 32000n 2.0 32020n
+ 2.25 36000n 2.25 36020n 2.5 40000n 2.5 40020n 2.75 44000n 2.75 44020n 3.0 48000n 3.0 48020n 3.25
+ 52000n 3.25 52020n 3.5 56000n 3.5 56020n 3.75 60000n 3.75 60020n 4.0 64000n 4.0 64020n 4.25 68000n
+ 4.25 68020n 4.5 72000n 4.5 72020n 2.5 80000n 2.5 80020n 0.5 84000n 0.5 84020n 0.75 88000n 0.75
+ 88020n 1.0 92000n 1.0 92020n 1.25 96000n 1.25 96020n 1.5 100000n 1.5 100020n 1.75 104000n 1.75
+ 104020n 2.0 108000n 2.0 108020n 2.25 112000n 2.25 112020n 2.5 116000n 2.5 116020n 2.75 120000n 2.75
+ 120020n 3.0 124000n 3.0 124020n 3.25 128000n 3.25 128020n 3.5 132000n 3.5 132020n 3.75 136000n 3.75
+ 136020n 4.0 140000n 4.0 140020n 4.25 144000n 4.25 144020n 4.5 148000n 4.5 148020n 2.5)
XBUS SRC BUS 0 bhira_bus

* test current at each level, +100 uA then -100 uA
* Take the on-resistance from the difference of the two halves. The nfet_g5v0d10v5 model passes a
* small current between the drains at zero test current, and the difference cancels it.
ITEST 0 XDCR PWL(0 0 5000n 0 5100n 100u 6500n 100u 6600n -100u 8000n -100u 8100n 0 9000n 0 9100n
+ 100u 10500n 100u 10600n -100u 12000n -100u 12100n 0 13000n 0 13100n 100u 14500n 100u 14600n -100u
+ 16000n -100u 16100n 0 17000n 0 17100n 100u 18500n 100u 18600n -100u 20000n -100u 20100n 0 21000n 0
+ 21100n 100u 22500n 100u 22600n -100u 24000n -100u 24100n 0 25000n 0 25100n 100u 26500n 100u 26600n
+ -100u 28000n -100u 28100n 0 29000n 0 29100n 100u 30500n 100u 30600n -100u 32000n -100u 32100n 0
+ 33000n 0 33100n 100u 34500n 100u 34600n -100u 36000n -100u 36100n 0 37000n 0 37100n 100u 38500n
+ 100u 38600n -100u 40000n -100u 40100n 0 41000n 0 41100n 100u 42500n 100u 42600n -100u 44000n -100u
+ 44100n 0 45000n 0 45100n 100u 46500n 100u 46600n -100u 48000n -100u 48100n 0 49000n 0 49100n 100u
+ 50500n 100u 50600n -100u 52000n -100u 52100n 0 53000n 0 53100n 100u 54500n 100u 54600n -100u 56000n
+ -100u 56100n 0 57000n 0 57100n 100u 58500n 100u 58600n -100u 60000n -100u 60100n 0 61000n 0 61100n
+ 100u 62500n 100u 62600n -100u 64000n -100u 64100n 0 65000n 0 65100n 100u 66500n 100u 66600n -100u
+ 68000n -100u 68100n 0 69000n 0 69100n 100u 70500n 100u 70600n -100u 72000n -100u 72100n 0 81000n 0
+ 81100n 100u 82500n 100u 82600n -100u 84000n -100u 84100n 0 85000n 0 85100n 100u 86500n 100u 86600n
+ -100u 88000n -100u 88100n 0 89000n 0 89100n 100u 90500n 100u 90600n -100u 92000n -100u 92100n 0
+ 93000n 0 93100n 100u 94500n 100u 94600n -100u 96000n -100u 96100n 0 97000n 0 97100n 100u 98500n
+ 100u 98600n -100u 100000n -100u 100100n 0 101000n 0 101100n 100u 102500n 100u 102600n -100u 104000n
+ -100u 104100n 0 105000n 0 105100n 100u 106500n 100u 106600n -100u 108000n -100u 108100n 0 109000n 0
+ 109100n 100u 110500n 100u 110600n -100u 112000n -100u 112100n 0 113000n 0 113100n 100u 114500n 100u
+ 114600n -100u 116000n -100u 116100n 0 117000n 0 117100n 100u 118500n 100u 118600n -100u 120000n
+ -100u 120100n 0 121000n 0 121100n 100u 122500n 100u 122600n -100u 124000n -100u 124100n 0 125000n 0
+ 125100n 100u 126500n 100u 126600n -100u 128000n -100u 128100n 0 129000n 0 129100n 100u 130500n 100u
+ 130600n -100u 132000n -100u 132100n 0 133000n 0 133100n 100u 134500n 100u 134600n -100u 136000n
+ -100u 136100n 0 137000n 0 137100n 100u 138500n 100u 138600n -100u 140000n -100u 140100n 0 141000n 0
+ 141100n 100u 142500n 100u 142600n -100u 144000n -100u 144100n 0 145000n 0 145100n 100u 146500n 100u
+ 146600n -100u 148000n -100u 148100n 0)

XEL XDCR 0 bhira_element
XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
set failed = 0
save v(XDCR) v(BUS)
echo "ron_levels: transient to 148 us"
tran 10n 148u
let across = v(XDCR) - v(BUS)

* measure each level in both modes
let static_ohm = vector(17)
let dynamic_ohm = vector(17)
foreach start 4 80
  let index = 0
  while index < 17
    let plus_time = ($start + 4*index + 2.4)*1e-6
    let minus_time = ($start + 4*index + 3.9)*1e-6
    let plus = 1e30
    let minus = 1e30
    meas tran plus find across at=$&plus_time
    meas tran minus find across at=$&minus_time
    if plus > 1e29 | minus > 1e29
      echo "ron_levels: measure at $&plus_time s failed"
      set failed = 1
    end
    if $start = 4
      let static_ohm[index] = abs(plus - minus)/200e-6
    else
      let dynamic_ohm[index] = abs(plus - minus)/200e-6
    end
    let index = index + 1
  end
end
if $failed = 1
  quit 1
end
let static_max = vecmax(static_ohm)
let dynamic_max = vecmax(dynamic_ohm)
echo "static_max_ohm = $&static_max"
echo "dynamic_max_ohm = $&dynamic_max"

* write one row a level
setplot new
compose level start=0.5 stop=4.5 step=0.25
let static_ohm = tran1.static_ohm
let dynamic_ohm = tran1.dynamic_ohm
set wr_singlescale
set wr_vecnames
wrdata ron_levels.dat static_ohm dynamic_ohm
.endc
.end
