# The residue core drawn, and what its extraction showed

`layout/residue_core.tcl` draws the amplifier, its reservoir and bias, its reset switches, the done latch and the backend StrongARM in Magic from the kit's device generators (`make layout`). Every transistor is a single-finger generator cell with its own guard ring, which is its body contact. The devices stand in rows. Sources, drains and bodies drop on metal1 into a channel of metal2 tracks below their row, gates rise into one above it, and nets that leave a channel run on vertical metal3 trunks beside the rows. The capacitor arrays stand in a column beyond the trunks and reach them on metal4. Both input pairs of the amplifier and the comparator's pair are common-centroid (ABBA) with a dummy at each end, each input nfet sits in its own deep n-well because its body is its source, and each input pfet has its own n-well on its source. `signoff run signoff/residue_core.toml` checks it: zero DRC errors in the kit's KLayout deck and in Magic's full rules, and an LVS match with `cells/residue_core.spice`.

The first drawn core converted nothing useful. The failures below were each found by simulating Magic's netlist (capacitance only) in the residue bench and in scratch decks built from its run folder, and each fix was checked the same way. Figures are at tt unless they say otherwise.

## Bottom plates on the reservoir

With the capacitors drawn as the schematic listed them (source on the top plate), every bottom plate of the four degeneration arrays sat on nb or pt, and Magic found 940 fF from pt and 265 fF from nb to the substrate. The reservoir is meant to float, so that the same charge passes the nfet and the pfet. With a path to ground on one of its plates the common-mode current never quenched, the loop current stayed above the done reference, and done never rose at tt or ss. The arrays were turned round, and the orientation that balanced the common-mode charge best puts the nfet-side arrays' bottom plates on nb, the pfet-side arrays' on spa and spb, and the reservoir's on pt, which hardly moves while amplifying.

A continuous metal3 sheet under each array had also put 0.57 fF of parasitic between the plates for every 2.65 fF unit. The bottom plates are now joined row by row, with a spine at one side, and the figure fell to about 0.39 fF a unit. What remains is fringe from each top plate and its neighbour's bottom contact, which the generator draws. It adds to the degeneration, as does each bottom plate's capacitance to the substrate, about 0.18 fF a unit.

## Kick into the coarse plates

When amp rose, the coarse plates' difference jumped by 7.5 mV, a quarter of a 30 mV residue. ampd, which swings the full supply, ran on a track beside cinp and coupled 5 fF into it alone. The idle clamps moved to a row of their own, and the channels that carry cinp and cinn now put a quiet track (vss, vdd or vcm) on each side of them. The kick is now below 1 mV.

## Offset from unequal wiring on the sources

The sources move by about 0.35 V in common mode while amplifying, so any difference between the capacitance on sna and snb, or spa and spb, turns into a differential error. The first rows gave both dummies of each input pair to the A side (sna, spa), put the two A devices and their dummies in shared wells, and routed the A and B nets over tracks of unequal length. The residue came out with an output offset of about 40 mV. Now each input device has its own well, the dummies sit on the rails, and the two nets of every pair get tracks of the same span and trunks of the same length. The offset fell to 0.3 to 1.3 mV at the input over the three corners.

## Slow done and slow start

The sense node that decides done ran from the replicas over five rows and carried 103 fF, so it fell so slowly that done never came within the bench's window. The reference, its enable and the precharge now stand beside the replicas (about 65 fF). The cascode gates took 2 ns to reach their bias, because the enable drivers were sized for the schematic's wire estimates and the switched gates pulled the 0.8 pF bias capacitors down by 12 %. The enable drivers are now 2.4 times wider and the bias capacitors 2.5 pF. The attempts below also widened the done reference from 2.5 to 16 um, because with the drawn capacitances the loop current decays more slowly. The core as it stands keeps the schematic's 2.5 um, since the converter simulates the schematic (see the last sections).

## Backend comparator

The first drawn comparator ran its latch nodes (ln, lp) to the trunks and back, 107 fF each, and the converter then took 28 ns for the backend at ss against 11 ns with the schematic core, so the next handover came before the amplifier had reset and the sequencing locked up (ramp part 4 at ss, `signoff sim signoff/ardent_pipe.toml ramp --corner ss --at part=4`). The latch, pair and buffer nodes now join their two rows by short metal3 links in place (about 20 fF). A bench of the comparator alone at ss (scratch deck, not kept) then showed it deciding the same way for every input up to 20 mV of either sign. A latch is as unbalanced as the capacitance on its two halves, and 1 fF more on pp than on pn is several mV of offset. The comparator's rows are now mirrored about the tail device, each latch, pair and buffer net has a quiet track on one side and an empty one towards its partner, and the links stand in mirrored pairs about the tail. Its offset fell to about -6 mV at the backend plates (the same bench), which shifts every backend decision alike and costs no linearity.

## Output common mode

Without the drawn parasitics balanced, the output common mode fell by about 60 mV at tt. A 130 fF capacitor from each pfet-side source to ground brought tt back, but raised ff to 1.1 V, where the residue INL rose to 0.62 %. They were taken out again. The dip at tt recovers within a few ns of the start of amplification. The schematic's own 12 fF balance on the nfet sources stays.

## Gain

The parasitics between the plates and from the bottom plates to the substrate add about 22 % to the degeneration, and the drawn output wiring (about 55 fF on each of btp and btn) takes about 12 % off. In scratch runs of the residue bench on modified extractions the unit count went through 660, 720, 770, 780, 800, 816, 840 and 850 a side. At 850 units and a 16 um done reference the extracted core gave 8.46, 7.24 and 7.81 at tt, ss and ff, INL 0.19 to 0.27 %, memory at most 0.056 % and done 11.4, 19.2 and 7.3 ns after handover (`signoff sim signoff/ardent_pipe.toml residue overrange --corner tt,ss,ff --samples 0` with the extracted core in the converter's configuration). Over eight mismatch samples at ss (816 units) the gain spread from 7.24 to 7.65 and the input offset had a sample sigma of 4.2 mV.

## Memory measurement

On the extracted core the memory figure was 0.6 to 0.8 % at every corner, against 0.5 %. Probing showed that every node is back within 0.02 mV of its idle value before the second handover. What the figure picked up is the state that the first cycle leaves in the cascode bias and the reservoir, which is the same whatever the first residue was, and which the old measurement compared with the offset of the sweep's single-cycle runs. The bench now makes two memory runs with first residues of opposite sign and compares their second outputs with each other. On the same extraction (800 units) the memory is then 0.001 %, 0.048 % and 0.000 % at tt, ss and ff.

## The extracted core in the converter

Three attempts put the extracted core into the converter's configuration (its `layout` key, with the capacitor arrays merged into one instance each so that it simulates a quarter faster) and ran part 4 of the ramp at each corner (`signoff sim signoff/ardent_pipe.toml ramp --corner tt,ss,ff --at part=4`).

| Attempt | Core | tt | ss | ff |
|---|---|---|---|---|
| 1 | 800 units, 16 um reference, latch and sense nodes routed to the trunks | no code: the backend took 33 ns and the sequencing locked up | same | not run |
| 2 | 816 units, latch and sense nodes on short links | local INL 3.12 LSB, latency 39.5 ns, handover margin 18.8 ns | locked up | not run |
| 3 | 850 units, comparator mirrored, coarse cells grown to 2.9 um for the drawn input wiring | local INL 4.50 LSB, latency 44.0 ns | locked up | local INL 3.34 LSB, latency 28.3 ns |

With the schematic core the same part gives about 25, 38 and 19 ns of latency. Two things are missing. The backend comparator decides about three times more slowly than its schematic (its bit cycle at ss is 4.5 ns against 1.9 ns), so at ss backend done comes after the next sample's coarse conversion and the handover interlock fails. And the gain spreads from 8.46 at tt to 7.24 at ss, which nominal trim turns into a sawtooth of more than 3 LSB. Both need a redesign of the comparator and of the amplifier's done reference for the drawn capacitances, which did not fit in this round.

So the converter still simulates the schematic core, which is the drawn core's LVS reference, and the coarse array is back at its 2.6 um cells. The drawn core has its own configuration (`signoff/residue_core.toml`): DRC, LVS, extraction, a gain row on the extracted core with its coarse and backend arrays as schematics, and the planted layout fault. `signoff/pending` lists what remains.

## The netlist that is simulated

`signoff run signoff/residue_core.toml` simulates Magic's own netlist, in which every 1 um unit of the arrays is an instance of its own, 3360 in all. Merging the units that share both plates into one instance with `m` and `mult` equal to their count gave the same output to nine digits and ran a residue transient in 20 s instead of 27 s, in scratch runs. The converter's benches do not use it now.

## Faster comparator buffers, and two more attempts

A bench of the backend comparator alone (scratch deck: the core with its inputs held at vcm +-0.5 mV, amp low, bclk through 200 ohm, 8 fF on each output, ss at 1.71 V and 0 C) showed where the extracted comparator lost its time. From bclk rising to boutn falling it took 1.63 ns against 0.61 ns for the schematic, and 0.74 ns of that went into the first buffer, whose output lnb carried 29 fF. The pair balancing had run both lnb and lpb over the whole row, from the buffers at one end to those at the other, because each net of a pair was given the union of both spans. In the mirrored comparator rows the two nets already run equal lengths, so the linked nets there now keep their own spans, the shorter one lengthened away from the axis, and the lnb and lpb links stand beside the buffers. lnb fell to 12 fF and ln to 22 fF. The buffers were sized for the schematic's few femtofarads and are now twice (first stage) and three times (output stage) as wide, for the 40 fF of output wiring. The extracted comparator then decides in 0.97 ns at ss and 0.77 ns at tt (schematic 0.64 and 0.45 ns). Its offset is between -4 and -8 mV at the backend plates, as before.

| Attempt | Core | Result |
|---|---|---|
| 4 | comparator as above, 840 units, 16 um done reference | residue bench on the extraction (`signoff sim signoff/residue_core.toml residue --corner tt,ss,ff`): gain 8.42, 7.19, 7.82, done 11.4, 19.2, 7.3 ns after handover. Ramp part 4 at ss with this extraction in the converter: the first backend done came 46 ns after its handover, the following handovers came twice in some periods, and no code was read |
| 5 | 855 units, 16 um, then 8 um reference | extraction at 16 um: gain 8.53, 7.27, 7.92, so `residue_gain_drawn` is met. The schematic with the same values, which the converter simulates: 8.08, 7.11, 7.32 at 16 um and 7.94, 6.93, 7.19 at 8 um, so the schematic's gain at ss falls to the limit or below it. The behavioural model's characterisation also failed on the extraction, because its windows are set for the schematic's done times |

The reference that the extraction needs (16 um) takes the schematic's gain at ss to 7.11, and the one the schematic needs (2.5 um) gives the extraction no done at ss. One netlist cannot serve both while the converter simulates the schematic, and the converter cannot take the extraction while its backend loop at ss takes 46 ns. The drawn core keeps the faster buffers and the shorter links, with the schematic's 2.5 um reference and 840 units, and the converter keeps the schematic. The rest of the backend loop on the extraction (bclk at 36 fF, boutp and boutn at 42 fF into the ready detector) was not traced further.
