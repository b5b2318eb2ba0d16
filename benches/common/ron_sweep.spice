* bhira-mux on-resistance sweep stimulus

* sequencer pulses through kit buffers
* Reset at 1 us and a static select at 1.5 us. HON drops a cycle before the
* deselect at 25.1 us, and the dynamic select at 28 us carries no hold current.
VSETIN SETIN 0 PWL(0 0 1500n 0 1501n {vdd} 1680n {vdd} 1681n 0 28000n 0 28001n {vdd} 28180n {vdd} 28181n 0)
VRSTIN RSTIN 0 PWL(0 0 1000n 0 1001n {vdd} 1040n {vdd} 1041n 0 25100n 0 25101n {vdd} 25140n {vdd} 25141n 0)
VHONIN HONIN 0 PWL(0 0 1700n 0 1701n {vdd} 25060n {vdd} 25061n 0)
VHOFFIN HOFFIN 0 0
XBSET SETIN 0 0 VDD VDD SET sky130_fd_sc_hd__buf_2
XBRST RSTIN 0 0 VDD VDD RST sky130_fd_sc_hd__buf_2
XBHON HONIN 0 0 VDD VDD HON sky130_fd_sc_hd__buf_2
XBHOFF HOFFIN 0 0 VDD VDD HOFF sky130_fd_sc_hd__buf_2

* bus levels 0.5 to 4.5 V: static, dynamic, and dynamic 200 us after the select
VBUS SRC 0 PWL(0n 2.5 4000n 2.5 4020n 0.5 8000n 0.5 8020n 1.5 12000n 1.5 12020n 2.5 16000n 2.5 16020n 3.5 20000n
+ 3.5 20020n 4.5 24000n 4.5 24020n 2.5 30000n 2.5 30020n 0.5 34000n 0.5 34020n 1.5 38000n 1.5 38020n
+ 2.5 42000n 2.5 42020n 3.5 46000n 3.5 46020n 4.5 50000n 4.5 50020n 2.5 228000n 2.5 228020n 0.5
+ 232000n 0.5 232020n 1.5 236000n 1.5 236020n 2.5 240000n 2.5 240020n 3.5 244000n 3.5 244020n 4.5
+ 248000n 4.5 248020n 2.5)
XBUS SRC BUS 0 bhira_bus

* test current at each level, +100 uA then -100 uA
* Take the on-resistance from the difference of the two halves. The nfet_g5v0d10v5 model passes a
* small current between the drains at zero test current, and the difference cancels it.
ITEST 0 XDCR PWL(0n 0 5000n 0 5100n 100u 6500n 100u 6600n -100u 8000n -100u 8100n 0 9000n 0 9100n 100u 10500n 100u
+ 10600n -100u 12000n -100u 12100n 0 13000n 0 13100n 100u 14500n 100u 14600n -100u 16000n -100u 16100n
+ 0 17000n 0 17100n 100u 18500n 100u 18600n -100u 20000n -100u 20100n 0 21000n 0 21100n 100u 22500n
+ 100u 22600n -100u 24000n -100u 24100n 0 31000n 0 31100n 100u 32500n 100u 32600n -100u 34000n -100u
+ 34100n 0 35000n 0 35100n 100u 36500n 100u 36600n -100u 38000n -100u 38100n 0 39000n 0 39100n 100u
+ 40500n 100u 40600n -100u 42000n -100u 42100n 0 43000n 0 43100n 100u 44500n 100u 44600n -100u 46000n
+ -100u 46100n 0 47000n 0 47100n 100u 48500n 100u 48600n -100u 50000n -100u 50100n 0 229000n 0 229100n
+ 100u 230500n 100u 230600n -100u 232000n -100u 232100n 0 233000n 0 233100n 100u 234500n 100u 234600n
+ -100u 236000n -100u 236100n 0 237000n 0 237100n 100u 238500n 100u 238600n -100u 240000n -100u
+ 240100n 0 241000n 0 241100n 100u 242500n 100u 242600n -100u 244000n -100u 244100n 0 245000n 0
+ 245100n 100u 246500n 100u 246600n -100u 248000n -100u 248100n 0)

XEL XDCR 0 bhira_element
