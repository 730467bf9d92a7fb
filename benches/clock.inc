* Clock bursts
* select_ctrl is static between selection changes, so the benches clock it only in bursts
* of eight 10 MHz cycles. A free-running clock would cost a million time steps in a long record.
*
* Each 1 ns edge is S-shaped, the sum of four quarter-swing ramps 1/6 ns apart, as a driver's
* edge is. The corners between the ramps are breakpoints, which hold the time step near 50 ps
* while the flip-flops switch. With one straight 1 ns ramp the step grew to 0.4 ns mid-edge, Newton
* failed there, and it never recovered on the smaller steps (see Design failures, Benches).

.subckt clk_burst plus minus start=0
V1 plus n1 pulse(0 {vddd/4} {start} 0.5n 0.5n 49.5n 100n 8)
V2 n1 n2 pulse(0 {vddd/4} {start+0.5n/3} 0.5n 0.5n 49.5n 100n 8)
V3 n2 n3 pulse(0 {vddd/4} {start+1n/3} 0.5n 0.5n 49.5n 100n 8)
V4 n3 minus pulse(0 {vddd/4} {start+0.5n} 0.5n 0.5n 49.5n 100n 8)
.ends

* logic inputs through their source impedance
Rclk clk_drive clk 100
Rsel0 sel0_drive sel0 100
Rsel1 sel1_drive sel1 100
Rrst rst_n_drive rst_n 100
