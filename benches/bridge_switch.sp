* Gostrel H-bridge switches, dead time and idle current

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive both halves in phase at 4.992 MHz through 50 ohm
* The DC values set half A high and half B low for the on-resistance points.
Vina ina_source 0 DC {vdd} PULSE(0 {vdd} 10n 0.5n 0.5n 99.66n 200.32n)
Vinb inb_source 0 DC 0 PULSE(0 {vdd} 10n 0.5n 0.5n 99.66n 200.32n)
Vmute mute_source 0 DC 0 PULSE(0 {vdd} 1.05u 0.5n 0.5n 1u 2u)
Rina ina_source ina 50
Rinb inb_source inb 50
Rmute mute_source mute 50

Xbridge ina inb mute outp outn vdd vss gostrel_bridge

* Receiver
Rreceiver outp coil 100
Lreceiver coil outn 2m

.control
save vdd outp outn ina mute xbridge.pg_a xbridge.ng_a vdd#branch

* Measure on-resistance with half A high and half B low, then swapped
op
let supply = v(vdd)
let current = (v(outp) - v(outn))/100
let ron_pa = (supply - v(outp))/current
let ron_nb = v(outn)/current
set ron_pa = "$&ron_pa"
set ron_nb = "$&ron_nb"
alter vina dc = 0
alter vinb dc = $&supply
op
let supply = v(vdd)
let current = (v(outn) - v(outp))/100
let ron_pb = (supply - v(outn))/current
let ron_na = v(outp)/current
echo "ron_pa_ohm = $ron_pa"
echo "ron_na_ohm = $&ron_na"
echo "ron_pb_ohm = $&ron_pb"
echo "ron_nb_ohm = $ron_nb"

* Switch in phase and measure the gate dead times of half A
tran 0.5n 1.2u
let half = v(vdd)[0]/2
meas tran dead_rise trig v(xbridge.ng_a) val=$&half fall=3 targ v(xbridge.pg_a) val=$&half fall=3
meas tran dead_fall trig v(xbridge.pg_a) val=$&half rise=3 targ v(xbridge.ng_a) val=$&half rise=3
let dead_rise_ns = dead_rise*1e9
let dead_fall_ns = dead_fall*1e9
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"

* Average the supply current over three periods
meas tran supply_current avg i(vdd) from=418.96n to=1019.92n
let idle_ua = -supply_current*1e6
echo "idle_ua = $&idle_ua"

* Check that mute holds both outputs low
meas tran muted_p max v(outp) from=1.1u to=1.2u
meas tran muted_n max v(outn) from=1.1u to=1.2u
let muted_mv = max(muted_p, muted_n)*1e3
echo "muted_mv = $&muted_mv"
meas tran muted_current avg i(vdd) from=1.15u to=1.2u
let muted_ua = -muted_current*1e6
echo "muted_ua = $&muted_ua"
quit
.endc
.end
