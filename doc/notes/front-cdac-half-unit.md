# Half-unit caps of the coarse array

The first coarse_cdac used 2.74 x 2.74 um units and a 2.74 x 1.295 um cap for the half units of trials 5 and 6, sized to be exactly half a unit at the nominal MIM edge bias. With the project's MIM corners (ss with cap high, ff with cap low, built as a local library from the kit's parameter files), the smallest trial step came out at +4.1 % and -4.6 % of 25 mV, beyond the 2 % limit.

The cause is the edge term of the MIM model. The effective size is (w + dw)(l + dw) with dw moving by 0.095 um between corners, so a rectangle of a different shape does not track the unit. That alone moved the half unit by about 3.2 %.

We rebuilt the whole array from a single 1.89 x 1.89 um cell (8.4 fF), two per unit, so all trial ratios hold at every cap corner. The smallest step is now within 1.9 % at those extreme cap corners, and the remainder comes from the non-MIM part of the top-plate load (residue amplifier gates, comparator and switch).

The block decks behind these figures were scratch decks and are not in the repository.

The cells were later grown to 2.3 um to shrink that non-MIM share (see the note on the coarse step at the capacitor corners).
