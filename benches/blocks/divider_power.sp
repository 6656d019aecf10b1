divider power at 3.2 GHz over 20 ns
.options method=trap

* supply and controls, N = 8
vsupply vdd 0 {vdd}
vdiv1 div1 0 {vdd}
vdiv0 div0 0 {vdd}
vreset reset 0 pwl(0 {vdd} 2.1n {vdd} 2.12n 0)

* clock with 20 ps edges through 100 ohm
vclock clock_source 0 pulse(0 {vdd} 78p 20p 20p 136.25p 312.5p)
rclock clock_source clk_div 100

xdivider clk_div div1 div0 reset fb vdd 0 divider
cfb fb 0 1f

.control
* use the 5 ps step of the loop bench
tran 1p 20n 0 5p uic
rusage trantime

* average over 16 input periods after reset
let supply = mean(v(vdd))
meas tran supply_current avg i(vsupply) from=10n to=15n
let power_uw = -1e6 * supply * supply_current
echo power_3200mhz_uw = $&power_uw

* Integrate the pin current over one rising clock edge for the input capacitance.
let pin_current = (v(clock_source) - v(clk_div)) / 100
meas tran pin_charge integ pin_current from=12.578n to=12.728n
let clock_cap_ff = 1e15 * pin_charge / supply
echo clock_pin_cap_ff = $&clock_cap_ff
.endc
.end
