Gate-line filter noise
* 150 kohm from a held source line to a gate line with 40 pF to vdd, as the limiter's gate filter
vdd vdd 0 0.7
vline line 0 dc 0.35 ac 1
.subckt limiter line gate vdd
rgatefilter line gate 150k
cgatefilter gate vdd 40p
.ends limiter
xlimiter line gate vdd limiter
.temp 25
.control
set wr_singlescale
set wr_vecnames
noise v(gate) vline dec 5 1e3 1e9 1
setplot noise1
wrdata gate_filter.txt all
quit
.endc
.end
