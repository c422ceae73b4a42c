* Bench port model and reference source

* PAD CAPACITANCE
.subckt pad_port node
Cpad node 0 100f
.ends pad_port

* REFERENCE MIRROR
* The output device has its own supply pin, so the bench reads the reference current there.
.subckt reference_mirror iref diode_supply out_supply iset=1m
Iset gate 0 {iset}
XMdiode gate gate diode_supply diode_supply sg13_lv_pmos w=200u l=0.5u ng=20
XMout iref gate out_supply out_supply sg13_lv_pmos w=200u l=0.5u ng=20
.ends reference_mirror
