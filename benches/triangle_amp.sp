Gostrel triangle amplitude

.include spice/gostrel_triangle.spice

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ib 10u

* Drive the triangle clock at MCLK/10 through a 50 Ohm source
Vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 99.66n 200.32n)
Rclk clksrc triclk 50
Xtri triclk trip trin ib vcm vdd 0 gostrel_triangle

* Load with both comparators' inputs
XCloadp trip 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCloadn trin 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.tran 0.5n 12u
.save v(trip) v(trin) v(vdd) i(Vdd)

.control
run

* Measure the last ten periods
let diff = v(trip) - v(trin)
let cm = (v(trip) + v(trin)) / 2
meas tran diff_max max diff from=10u to=12u
meas tran diff_min min diff from=10u to=12u
meas tran cm_avg avg cm from=10u to=12u
meas tran idd avg i(Vdd) from=10u to=12u
meas tran vsupply avg v(vdd) from=10u to=12u
let tri_peak_over_vdd = (diff_max - diff_min) / 2 / vsupply
let tri_offset_mv = 1e3 * (diff_max + diff_min) / 2
let tri_cm_mv = 1e3 * (cm_avg - vsupply / 2)
let tri_idd_ua = -1e6 * idd
echo "tri_peak_over_vdd = $&tri_peak_over_vdd"
echo "tri_offset_mv = $&tri_offset_mv"
echo "tri_cm_mv = $&tri_cm_mv"
echo "tri_idd_ua = $&tri_idd_ua"
quit
.endc
.end
