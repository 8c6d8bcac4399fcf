## Unit and switch-over study

The unit capacitor and the switch-over step are chosen together, from the behavioural converter with capacitor mismatch, before the array is drawn. `make study` runs the study (tools/study.tcl) and writes its tables under build/study and the chosen unit, switch-over, Cp, Cs and weights into cells/cdac_study.tsv, which later steps read.

The cap_cmim figures are read from the kit: the area density cap_carea of section cap_typ of the capacitor corners, the perimeter density CJSW of the model cmim_core, the mismatch coefficient of the agauss factor of cap_cmim, which the model divides by the square root of the area in um2, and the MIM spacing rule Mim.b of the DRC deck. A square plate of side a therefore has the capacitance carea x a^2 + CJSW x 4a and the relative sigma of the coefficient divided by a. Each comparator node carries about 80 fF of switch junctions and comparator gates besides the array, which is taken as Cp in units of each plate.

Three plates are studied (2.0, 2.3 and 3.0 um), each with every switch-over step from s = 1 to 11. For each plate and step the weight search of the Weight engine document finds the set of largest margin at N = 10, M = 11, Cs = 512 units and that Cp, with both comparator offsets anywhere in the box of the DNL rows with mismatch (+-55 mV). Where the search finds a set, 150 fixed seeds (1 to 150) draw every unit with the plate's sigma, and each seed is converted at every combination of +-55 mV on the early and the late comparator. At s = 1 no comparison is early, so each seed is run at the two late offsets only. The DNL and INL of a seed are the worst over its offset cases.

The capacitor energy is taken at tt (vdd 1.2 V, input common mode 0.6 V, vref 1 V) with nominal capacitors and no offsets, averaged over 64 inputs at the centres of codes 0, 16, 32 and on to 1008. The vref share is the charge that restores the vref capacitor of every weight to vref from the final voltage of the node it joined. The vdd share is the net charge that each Cs bottom plate draws between sampling (bottom plate at the input of its side, top plate at vss) and the end of the conversion (bottom plate at vdd, top plate at the final node voltage). Switches, comparators and logic are not part of this figure.

The array area counts 2 x (Cs + total) units on a grid of ceil(sqrt(n)) columns and as many rows as the units need, with a ring of dummy units around it, at a pitch of the plate plus the MIM spacing. Switches and routing are not part of this figure, so the drawn array will be larger.

The unit of a switch-over step is the smallest plate at which no seed's worst |DNL| exceeds 0.45 LSB, which leaves margin to the 0.5 LSB of the DNL rows. Of the steps that have a unit, the one of least capacitor energy is picked, and where energies lie within 1 % of each other the late comparator alone (s = 1) is kept. A step with no unit at any plate is not picked, and the study fails where no step has one.

<!-- results study -->
<!-- end results -->
