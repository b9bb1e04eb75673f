* Coil model

* 2.489 nH from synth/embedding.report, where the Pi's coil is scaled to
* put both ranges on 2.39 GHz, with a series resistance for Q = 10 at 2.4 GHz,
* the same at every corner
.param qcoil=10 coil_pin_added=0
.subckt coil_model coil vdd
lcoil coil mid 2.489n
* The resistance stays written for Q = 10, which synth/check.tcl compares
* with the report, and m scales it to 3.732 ohm x 10 / qcoil.
rcoil mid vdd 3.732 m={qcoil/10}
* capacitance added at the pin for sweeps, none by default
cadded coil 0 {coil_pin_added}
.ends coil_model
