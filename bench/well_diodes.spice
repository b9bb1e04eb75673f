* Kit junction currents of the well stack at its forward-voltage limit

* Every anode sits at ground and its cathode below it. The kit's well diodes
* carry an rs of 900e-12 ohm over their area, which ngspice cannot resolve
* beside a node at 0.3 V, and their current is then lost.

* p-well to deep n-well, the drawn junction
vjunction_pwell 0 junction_pwell {forward}
xjunction_pwell 0 junction_pwell sky130_fd_pr__model__parasitic__diode_pw2dn area={pwell_area_um2} perim={pwell_perimeter_um}

* deep n-well to substrate, the drawn deep n-well
vjunction_dnwell 0 junction_dnwell {forward}
xjunction_dnwell 0 junction_dnwell sky130_fd_pr__model__parasitic__diode_ps2dn area={dnwell_area_um2} perim={dnwell_perimeter_um}

* segment A's source and drain junctions to its body, sized as in osc_core
vjunction_segment 0 junction_segment {forward}
xjunction_segment junction_segment junction_segment junction_segment 0 sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=24.65 as=23.2 pd=179.86 ps=169.28
