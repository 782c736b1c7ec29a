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
* The two halves are identical so vcm stays at the midpoint at every corner. The backend
* plates' resets draw vcm's only load current, so vcm settles below the midpoint by the
* divider's source resistance times that current, and the backend comparator at ss slows
* with it. About 49 kohm in total keeps the ss backend within 0.35 ns of its first
* conversion over a run, and the reference feed drop at 0.2 mV per side, within the 20 uA
* budget.
XRDH vrefp vcm vss sky130_fd_pr__res_high_po_0p35 l=24 $ about 24 kohm, 18 uA through the divider at tt and 20 uA at ff
XRDL vcm vrefn vss sky130_fd_pr__res_high_po_0p35 l=24 $ about 24 kohm, 18 uA through the divider at tt and 20 uA at ff
XCVCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF against a 12 kohm source

.ends ref_network
