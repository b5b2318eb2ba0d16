bhira-mux off-isolation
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
* Reset at 1 us and a static select at 1.5 us, so the element starts at the bus level.
* Static deselect at 4.1 us with HOFF held until a cycle before the dynamic select at 10 us,
* then a dynamic deselect at 13 us with no hold current.
VSETIN SETIN 0 PWL(0 0 1500n 0 1501n {vdd} 1680n {vdd} 1681n 0 10000n 0 10001n {vdd} 10180n {vdd} 10181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 4100n 0 4101n {vdd} 4140n {vdd} 4141n 0 13000n 0 13001n {vdd} 13040n {vdd} 13041n 0)
VHONIN HONIN 0 PWL(0 0 1700n 0 1701n {vdd} 4060n {vdd} 4061n 0)
VHOFFIN HOFFIN 0 PWL(0 0 4160n 0 4161n {vdd} 9960n {vdd} 9961n 0)
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* 8-cycle 4 Vpp bursts at 3.5 MHz around 2.5 V, static off at 6 us, dynamic off at 16 us
VBUS SRC 0 PWL(0.00n 2.5000 6000.00n 2.5000 6008.93n 2.8902 6017.86n 3.2654 6026.79n 3.6111 6035.71n 3.9142
+ 6044.64n 4.1629 6053.57n 4.3478 6062.50n 4.4616 6071.43n 4.5000 6080.36n 4.4616 6089.29n 4.3478
+ 6098.21n 4.1629 6107.14n 3.9142 6116.07n 3.6111 6125.00n 3.2654 6133.93n 2.8902 6142.86n 2.5000
+ 6151.79n 2.1098 6160.71n 1.7346 6169.64n 1.3889 6178.57n 1.0858 6187.50n 0.8371 6196.43n 0.6522
+ 6205.36n 0.5384 6214.29n 0.5000 6223.21n 0.5384 6232.14n 0.6522 6241.07n 0.8371 6250.00n 1.0858
+ 6258.93n 1.3889 6267.86n 1.7346 6276.79n 2.1098 6285.71n 2.5000 6294.64n 2.8902 6303.57n 3.2654
+ 6312.50n 3.6111 6321.43n 3.9142 6330.36n 4.1629 6339.29n 4.3478 6348.21n 4.4616 6357.14n 4.5000
+ 6366.07n 4.4616 6375.00n 4.3478 6383.93n 4.1629 6392.86n 3.9142 6401.79n 3.6111 6410.71n 3.2654
+ 6419.64n 2.8902 6428.57n 2.5000 6437.50n 2.1098 6446.43n 1.7346 6455.36n 1.3889 6464.29n 1.0858
+ 6473.21n 0.8371 6482.14n 0.6522 6491.07n 0.5384 6500.00n 0.5000 6508.93n 0.5384 6517.86n 0.6522
+ 6526.79n 0.8371 6535.71n 1.0858 6544.64n 1.3889 6553.57n 1.7346 6562.50n 2.1098 6571.43n 2.5000
+ 6580.36n 2.8902 6589.29n 3.2654 6598.21n 3.6111 6607.14n 3.9142 6616.07n 4.1629 6625.00n 4.3478
+ 6633.93n 4.4616 6642.86n 4.5000 6651.79n 4.4616 6660.71n 4.3478 6669.64n 4.1629 6678.57n 3.9142
+ 6687.50n 3.6111 6696.43n 3.2654 6705.36n 2.8902 6714.29n 2.5000 6723.21n 2.1098 6732.14n 1.7346
+ 6741.07n 1.3889 6750.00n 1.0858 6758.93n 0.8371 6767.86n 0.6522 6776.79n 0.5384 6785.71n 0.5000
+ 6794.64n 0.5384 6803.57n 0.6522 6812.50n 0.8371 6821.43n 1.0858 6830.36n 1.3889 6839.29n 1.7346
+ 6848.21n 2.1098 6857.14n 2.5000 6866.07n 2.8902 6875.00n 3.2654 6883.93n 3.6111 6892.86n 3.9142
+ 6901.79n 4.1629 6910.71n 4.3478 6919.64n 4.4616 6928.57n 4.5000 6937.50n 4.4616 6946.43n 4.3478
+ 6955.36n 4.1629 6964.29n 3.9142 6973.21n 3.6111 6982.14n 3.2654 6991.07n 2.8902 7000.00n 2.5000
+ 7008.93n 2.1098 7017.86n 1.7346 7026.79n 1.3889 7035.71n 1.0858 7044.64n 0.8371 7053.57n 0.6522
+ 7062.50n 0.5384 7071.43n 0.5000 7080.36n 0.5384 7089.29n 0.6522 7098.21n 0.8371 7107.14n 1.0858
+ 7116.07n 1.3889 7125.00n 1.7346 7133.93n 2.1098 7142.86n 2.5000 7151.79n 2.8902 7160.71n 3.2654
+ 7169.64n 3.6111 7178.57n 3.9142 7187.50n 4.1629 7196.43n 4.3478 7205.36n 4.4616 7214.29n 4.5000
+ 7223.21n 4.4616 7232.14n 4.3478 7241.07n 4.1629 7250.00n 3.9142 7258.93n 3.6111 7267.86n 3.2654
+ 7276.79n 2.8902 7285.71n 2.5000 7294.64n 2.1098 7303.57n 1.7346 7312.50n 1.3889 7321.43n 1.0858
+ 7330.36n 0.8371 7339.29n 0.6522 7348.21n 0.5384 7357.14n 0.5000 7366.07n 0.5384 7375.00n 0.6522
+ 7383.93n 0.8371 7392.86n 1.0858 7401.79n 1.3889 7410.71n 1.7346 7419.64n 2.1098 7428.57n 2.5000
+ 7437.50n 2.8902 7446.43n 3.2654 7455.36n 3.6111 7464.29n 3.9142 7473.21n 4.1629 7482.14n 4.3478
+ 7491.07n 4.4616 7500.00n 4.5000 7508.93n 4.4616 7517.86n 4.3478 7526.79n 4.1629 7535.71n 3.9142
+ 7544.64n 3.6111 7553.57n 3.2654 7562.50n 2.8902 7571.43n 2.5000 7580.36n 2.1098 7589.29n 1.7346
+ 7598.21n 1.3889 7607.14n 1.0858 7616.07n 0.8371 7625.00n 0.6522 7633.93n 0.5384 7642.86n 0.5000
+ 7651.79n 0.5384 7660.71n 0.6522 7669.64n 0.8371 7678.57n 1.0858 7687.50n 1.3889 7696.43n 1.7346
+ 7705.36n 2.1098 7714.29n 2.5000 7723.21n 2.8902 7732.14n 3.2654 7741.07n 3.6111 7750.00n 3.9142
+ 7758.93n 4.1629 7767.86n 4.3478 7776.79n 4.4616 7785.71n 4.5000 7794.64n 4.4616 7803.57n 4.3478
+ 7812.50n 4.1629 7821.43n 3.9142 7830.36n 3.6111 7839.29n 3.2654 7848.21n 2.8902 7857.14n 2.5000
+ 7866.07n 2.1098 7875.00n 1.7346 7883.93n 1.3889 7892.86n 1.0858 7901.79n 0.8371 7910.71n 0.6522
+ 7919.64n 0.5384 7928.57n 0.5000 7937.50n 0.5384 7946.43n 0.6522 7955.36n 0.8371 7964.29n 1.0858
+ 7973.21n 1.3889 7982.14n 1.7346 7991.07n 2.1098 8000.00n 2.5000 8008.93n 2.8902 8017.86n 3.2654
+ 8026.79n 3.6111 8035.71n 3.9142 8044.64n 4.1629 8053.57n 4.3478 8062.50n 4.4616 8071.43n 4.5000
+ 8080.36n 4.4616 8089.29n 4.3478 8098.21n 4.1629 8107.14n 3.9142 8116.07n 3.6111 8125.00n 3.2654
+ 8133.93n 2.8902 8142.86n 2.5000 8151.79n 2.1098 8160.71n 1.7346 8169.64n 1.3889 8178.57n 1.0858
+ 8187.50n 0.8371 8196.43n 0.6522 8205.36n 0.5384 8214.29n 0.5000 8223.21n 0.5384 8232.14n 0.6522
+ 8241.07n 0.8371 8250.00n 1.0858 8258.93n 1.3889 8267.86n 1.7346 8276.79n 2.1098 8285.71n 2.5000
+ 16000.00n 2.5000 16008.93n 2.8902 16017.86n 3.2654 16026.79n 3.6111 16035.71n 3.9142 16044.64n
+ 4.1629 16053.57n 4.3478 16062.50n 4.4616 16071.43n 4.5000 16080.36n 4.4616 16089.29n 4.3478
+ 16098.21n 4.1629 16107.14n 3.9142 16116.07n 3.6111 16125.00n 3.2654 16133.93n 2.8902 16142.86n
+ 2.5000 16151.79n 2.1098 16160.71n 1.7346 16169.64n 1.3889 16178.57n 1.0858 16187.50n 0.8371
+ 16196.43n 0.6522 16205.36n 0.5384 16214.29n 0.5000 16223.21n 0.5384 16232.14n 0.6522 16241.07n
+ 0.8371 16250.00n 1.0858 16258.93n 1.3889 16267.86n 1.7346 16276.79n 2.1098 16285.71n 2.5000
+ 16294.64n 2.8902 16303.57n 3.2654 16312.50n 3.6111 16321.43n 3.9142 16330.36n 4.1629 16339.29n
+ 4.3478 16348.21n 4.4616 16357.14n 4.5000 16366.07n 4.4616 16375.00n 4.3478 16383.93n 4.1629
+ 16392.86n 3.9142 16401.79n 3.6111 16410.71n 3.2654 16419.64n 2.8902 16428.57n 2.5000 16437.50n
+ 2.1098 16446.43n 1.7346 16455.36n 1.3889 16464.29n 1.0858 16473.21n 0.8371 16482.14n 0.6522
+ 16491.07n 0.5384 16500.00n 0.5000 16508.93n 0.5384 16517.86n 0.6522 16526.79n 0.8371 16535.71n
+ 1.0858 16544.64n 1.3889 16553.57n 1.7346 16562.50n 2.1098 16571.43n 2.5000 16580.36n 2.8902
+ 16589.29n 3.2654 16598.21n 3.6111 16607.14n 3.9142 16616.07n 4.1629 16625.00n 4.3478 16633.93n
+ 4.4616 16642.86n 4.5000 16651.79n 4.4616 16660.71n 4.3478 16669.64n 4.1629 16678.57n 3.9142
+ 16687.50n 3.6111 16696.43n 3.2654 16705.36n 2.8902 16714.29n 2.5000 16723.21n 2.1098 16732.14n
+ 1.7346 16741.07n 1.3889 16750.00n 1.0858 16758.93n 0.8371 16767.86n 0.6522 16776.79n 0.5384
+ 16785.71n 0.5000 16794.64n 0.5384 16803.57n 0.6522 16812.50n 0.8371 16821.43n 1.0858 16830.36n
+ 1.3889 16839.29n 1.7346 16848.21n 2.1098 16857.14n 2.5000 16866.07n 2.8902 16875.00n 3.2654
+ 16883.93n 3.6111 16892.86n 3.9142 16901.79n 4.1629 16910.71n 4.3478 16919.64n 4.4616 16928.57n
+ 4.5000 16937.50n 4.4616 16946.43n 4.3478 16955.36n 4.1629 16964.29n 3.9142 16973.21n 3.6111
+ 16982.14n 3.2654 16991.07n 2.8902 17000.00n 2.5000 17008.93n 2.1098 17017.86n 1.7346 17026.79n
+ 1.3889 17035.71n 1.0858 17044.64n 0.8371 17053.57n 0.6522 17062.50n 0.5384 17071.43n 0.5000
+ 17080.36n 0.5384 17089.29n 0.6522 17098.21n 0.8371 17107.14n 1.0858 17116.07n 1.3889 17125.00n
+ 1.7346 17133.93n 2.1098 17142.86n 2.5000 17151.79n 2.8902 17160.71n 3.2654 17169.64n 3.6111
+ 17178.57n 3.9142 17187.50n 4.1629 17196.43n 4.3478 17205.36n 4.4616 17214.29n 4.5000 17223.21n
+ 4.4616 17232.14n 4.3478 17241.07n 4.1629 17250.00n 3.9142 17258.93n 3.6111 17267.86n 3.2654
+ 17276.79n 2.8902 17285.71n 2.5000 17294.64n 2.1098 17303.57n 1.7346 17312.50n 1.3889 17321.43n
+ 1.0858 17330.36n 0.8371 17339.29n 0.6522 17348.21n 0.5384 17357.14n 0.5000 17366.07n 0.5384
+ 17375.00n 0.6522 17383.93n 0.8371 17392.86n 1.0858 17401.79n 1.3889 17410.71n 1.7346 17419.64n
+ 2.1098 17428.57n 2.5000 17437.50n 2.8902 17446.43n 3.2654 17455.36n 3.6111 17464.29n 3.9142
+ 17473.21n 4.1629 17482.14n 4.3478 17491.07n 4.4616 17500.00n 4.5000 17508.93n 4.4616 17517.86n
+ 4.3478 17526.79n 4.1629 17535.71n 3.9142 17544.64n 3.6111 17553.57n 3.2654 17562.50n 2.8902
+ 17571.43n 2.5000 17580.36n 2.1098 17589.29n 1.7346 17598.21n 1.3889 17607.14n 1.0858 17616.07n
+ 0.8371 17625.00n 0.6522 17633.93n 0.5384 17642.86n 0.5000 17651.79n 0.5384 17660.71n 0.6522
+ 17669.64n 0.8371 17678.57n 1.0858 17687.50n 1.3889 17696.43n 1.7346 17705.36n 2.1098 17714.29n
+ 2.5000 17723.21n 2.8902 17732.14n 3.2654 17741.07n 3.6111 17750.00n 3.9142 17758.93n 4.1629
+ 17767.86n 4.3478 17776.79n 4.4616 17785.71n 4.5000 17794.64n 4.4616 17803.57n 4.3478 17812.50n
+ 4.1629 17821.43n 3.9142 17830.36n 3.6111 17839.29n 3.2654 17848.21n 2.8902 17857.14n 2.5000
+ 17866.07n 2.1098 17875.00n 1.7346 17883.93n 1.3889 17892.86n 1.0858 17901.79n 0.8371 17910.71n
+ 0.6522 17919.64n 0.5384 17928.57n 0.5000 17937.50n 0.5384 17946.43n 0.6522 17955.36n 0.8371
+ 17964.29n 1.0858 17973.21n 1.3889 17982.14n 1.7346 17991.07n 2.1098 18000.00n 2.5000 18008.93n
+ 2.8902 18017.86n 3.2654 18026.79n 3.6111 18035.71n 3.9142 18044.64n 4.1629 18053.57n 4.3478
+ 18062.50n 4.4616 18071.43n 4.5000 18080.36n 4.4616 18089.29n 4.3478 18098.21n 4.1629 18107.14n
+ 3.9142 18116.07n 3.6111 18125.00n 3.2654 18133.93n 2.8902 18142.86n 2.5000 18151.79n 2.1098
+ 18160.71n 1.7346 18169.64n 1.3889 18178.57n 1.0858 18187.50n 0.8371 18196.43n 0.6522 18205.36n
+ 0.5384 18214.29n 0.5000 18223.21n 0.5384 18232.14n 0.6522 18241.07n 0.8371 18250.00n 1.0858
+ 18258.93n 1.3889 18267.86n 1.7346 18276.79n 2.1098 18285.71n 2.5000)
XBUS SRC BUS 0 bhira_bus

XEL XDCR 0 bhira_element
XBIAS NBIAS VHV VDD 0 bhira_bias
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core

.control
set num_threads=1
set failed = 0
save v(XDCR) v(BUS)
echo "isolation: transient to 19 us"
tran 2n 19u

* compare peak-to-peak at the element and on the bus
let iso_db = 1e30
foreach begin 6 16
  set mode = static
  if $begin = 16
    set mode = dynamic
  end
  let start = $begin*1e-6
  let stop = start + 2.5e-6
  let bus_pp = -1
  let element_pp = -1
  meas tran bus_pp pp v(BUS) from=$&start to=$&stop
  meas tran element_pp pp v(XDCR) from=$&start to=$&stop
  if bus_pp <= 0 | element_pp <= 0
    echo "isolation: $mode measure failed"
    set failed = 1
  else
    let db = 20*log10(bus_pp/element_pp)
    echo "isolation: $mode bus $&bus_pp Vpp, element $&element_pp Vpp"
    echo "{$mode}_db = $&db"
    if db < iso_db
      let iso_db = db
    end
  end
end
if $failed = 1
  quit 1
end
echo "iso_db = $&iso_db"
.endc
.end
