* ref_network: reference decoupling with snubbers and the vcm divider
.subckt ref_network vrefp vrefn vcm vdd vss

* vrefp decoupling
XCPB vrefp vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, trial 1 dip about 3 mV, 0.2 ns recovery through 10 ohm
XRPS vrefp snubp sky130_fd_pr__res_generic_po w=1.6 l=1 $ 31 ohm, damps the bond wire against the bulk cap
XCPS snubp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF snubber

* vrefn decoupling
XCNB vrefn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, same as vrefp
XRNS vrefn snubn sky130_fd_pr__res_generic_po w=1.6 l=1 $ 31 ohm
XCNS snubn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF snubber

* vcm divider
* The two halves are identical so vcm stays at the midpoint at every corner. About
* 105 kohm in total keeps the 10 ohm reference feed drop below 0.1 mV.
XRDH vrefp vcm vss sky130_fd_pr__res_high_po_0p35 l=52 $ about 53 kohm, 8.5 uA through the divider at tt
XRDL vcm vrefn vss sky130_fd_pr__res_high_po_0p35 l=52 $ about 53 kohm, 8.5 uA through the divider at tt
XCVCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF against a 26 kohm source

.ends ref_network
