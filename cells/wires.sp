* wires: wire loads for the schematic (hand-written). The macro's top level is not drawn yet, so its long
* nets carry estimates (top_wires: metal 2/3 at about 0.1 fF/um to the substrate and neighbours). The
* section is drawn and extracted: the whole-macro benches simulate its extraction, which carries its own
* wiring. section_wires and array_wires stand for that extraction in the block benches that take the
* section apart into its cells (ota_loop): each net's whole extracted capacitance (build/extracted/
* section.spice of the layout as committed, the largest of the six copies of each plate, rounded up),
* to every other net as well as to the rails, lumped here to vss, so a bound above the load that the OTA
* sees. They are the environment of the schematic, so plain capacitors stand here.

* section_wires: the nets of one section outside its arrays (extracted: sp 127, sn 132, outp 212, outn 213,
* cmc 81 fF)
.subckt section_wires sp sn outp outn cmc
Csp sp 0 130f
Csn sn 0 135f
Cop outp 0 215f
Con outn 0 215f
Ccmc cmc 0 85f
.ends section_wires

* array_wires: the plates of one array, with their switches' junctions, the MIM bottom plate's own
* capacitance to the substrate and the plate tracks (extracted, largest copy: cs 169, co 187, ds 132,
* do 131, is 131, ii 136 fF)
.subckt array_wires cs_p co_p ds_p do_p is_p ii_p cs_n co_n ds_n do_n is_n ii_n vss
Ccsp cs_p vss 170f
Ccop co_p vss 190f
Cdsp ds_p vss 135f
Cdop do_p vss 135f
Cisp is_p vss 135f
Ciip ii_p vss 140f
Ccsn cs_n vss 170f
Ccon co_n vss 190f
Cdsn ds_n vss 135f
Cdon do_n vss 135f
Cisn is_n vss 135f
Ciin ii_n vss 140f
.ends array_wires

* top_wires: the long nets of the macro between its blocks (one instance at the top level).
.subckt top_wires inp inn m1p m1n outp outn vcm vrefin
+ p0 p0b p1 p1b p2 p2b e0 e0b e1 e1b e2 e2b t0 t0b t1 t1b t2 t2b r0 r0b r1 r1b r2 r2b
* signal path between the pins and the sections: about 100 um each
Cinp inp 0 10f
Cinn inn 0 10f
Cm1p m1p 0 10f
Cm1n m1n 0 10f
Coutp outp 0 10f
Coutn outn 0 10f
* references to two sections: about 400 um each
Cvcm vcm 0 40f
Cvref vrefin 0 40f
* phase lines from clkgen to two sections: about 400 um each
Cp0 p0 0 40f
Cp0b p0b 0 40f
Cp1 p1 0 40f
Cp1b p1b 0 40f
Cp2 p2 0 40f
Cp2b p2b 0 40f
Ce0 e0 0 40f
Ce0b e0b 0 40f
Ce1 e1 0 40f
Ce1b e1b 0 40f
Ce2 e2 0 40f
Ce2b e2b 0 40f
Ct0 t0 0 40f
Ct0b t0b 0 40f
Ct1 t1 0 40f
Ct1b t1b 0 40f
Ct2 t2 0 40f
Ct2b t2b 0 40f
Cr0 r0 0 40f
Cr0b r0b 0 40f
Cr1 r1 0 40f
Cr1b r1b 0 40f
Cr2 r2 0 40f
Cr2b r2b 0 40f
.ends top_wires
