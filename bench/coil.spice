* Coil model

* 5.123 nH from synth/embedding.report, with a series resistance for Q = 10
* at 2.4 GHz, the same at every corner
.subckt coil_model coil vdd
lcoil coil mid 5.123n
rcoil mid vdd 7.726
.ends coil_model
