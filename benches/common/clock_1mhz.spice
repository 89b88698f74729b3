* Tester clock, 1 MHz

* clks: first rising edge at 0.5 us, 2 ns edges
* Each edge is 20 ramps of 100 ps, which force ngspice's step through it: with a plain PULSE the
* step grew to 0.2-0.8 ns inside the edges and the kit flip-flops' master latches resolved wrong.
VCLK clks 0 PWL(0 0 0.5u 0 500.1n {vdd18*0.05} 500.2n {vdd18*0.1} 500.3n {vdd18*0.15} 500.4n
+ {vdd18*0.2} 500.5n {vdd18*0.25} 500.6n {vdd18*0.3} 500.7n {vdd18*0.35} 500.8n {vdd18*0.4}
+ 500.9n {vdd18*0.45} 501.0n {vdd18*0.5} 501.1n {vdd18*0.55} 501.2n {vdd18*0.6} 501.3n
+ {vdd18*0.65} 501.4n {vdd18*0.7} 501.5n {vdd18*0.75} 501.6n {vdd18*0.8} 501.7n {vdd18*0.85}
+ 501.8n {vdd18*0.9} 501.9n {vdd18*0.95} 502.0n {vdd18*1} 1u {vdd18} 1000.1n {vdd18*0.95}
+ 1000.2n {vdd18*0.9} 1000.3n {vdd18*0.85} 1000.4n {vdd18*0.8} 1000.5n {vdd18*0.75} 1000.6n
+ {vdd18*0.7} 1000.7n {vdd18*0.65} 1000.8n {vdd18*0.6} 1000.9n {vdd18*0.55} 1001.0n {vdd18*0.5}
+ 1001.1n {vdd18*0.45} 1001.2n {vdd18*0.4} 1001.3n {vdd18*0.35} 1001.4n {vdd18*0.3} 1001.5n
+ {vdd18*0.25} 1001.6n {vdd18*0.2} 1001.7n {vdd18*0.15} 1001.8n {vdd18*0.1} 1001.9n
+ {vdd18*0.05} 1002.0n {vdd18*0} 1.5u 0) r=0.5u
