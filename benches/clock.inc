* Clock bursts
* select_ctrl is static between selection changes, so the benches clock it only in bursts
* of eight 10 MHz cycles. A free-running clock would cost a million time steps in a long record.
* Bursts are stacked in series and the sum drives clk through 100 Ohm.

.subckt clk_burst plus minus start=0
V1 plus n1 pulse(0 {vddd} {start} 1n 1n 49n 1)
V2 n1 n2 pulse(0 {vddd} {start+100n} 1n 1n 49n 1)
V3 n2 n3 pulse(0 {vddd} {start+200n} 1n 1n 49n 1)
V4 n3 n4 pulse(0 {vddd} {start+300n} 1n 1n 49n 1)
V5 n4 n5 pulse(0 {vddd} {start+400n} 1n 1n 49n 1)
V6 n5 n6 pulse(0 {vddd} {start+500n} 1n 1n 49n 1)
V7 n6 n7 pulse(0 {vddd} {start+600n} 1n 1n 49n 1)
V8 n7 minus pulse(0 {vddd} {start+700n} 1n 1n 49n 1)
.ends

* logic inputs through their source impedance
Rclk clk_drive clk 100
Rsel0 sel0_drive sel0 100
Rsel1 sel1_drive sel1 100
Rrst rst_n_drive rst_n 100
