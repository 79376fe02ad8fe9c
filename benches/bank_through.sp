BLANS bank: available gain of the through state at 2.44 GHz, from a 50 ohm source at the pad to the core plane
.include logic_inputs.inc

Vsupply vdd 0 {vdd}

* Ports at the pad and at the core plane; every arm input is held low through 50 ohm.
Vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
Vport2 plane 0 dc 0 ac 0 portnum 2 z0 50
Xbank pad plane arm1 arm2 arm3 arm4 arm5 vdd 0 bank

.control
sp lin 3 2.43e9 2.45e9
* available gain with a 50 ohm source, |S21|^2 / (1 - |S22|^2)
let gain = real(db(s_2_1) - 10*log10(1 - mag(s_2_2)^2))
meas sp available_gain_db find gain at=2.44e9
.endc
.end
