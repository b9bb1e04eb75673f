* Coil model

* 2.499 nH from synth/embedding.report, where the Pi's coil is scaled to
* put both ranges on 2.39 GHz, with a series resistance for Q = 10 at 2.4 GHz,
* the same at every corner
.subckt coil_model coil vdd
lcoil coil mid 2.499n
rcoil mid vdd 3.768
.ends coil_model
