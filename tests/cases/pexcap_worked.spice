* A netlist the project wrote for tests/test_pexcap.tcl, with its companion pexcap_worked.ext.txt. Its
* capacitors carry, net by net, the totals the .ext gives, worked out line by line below (in aF):
*   .ext scale line "scale 1000 2 0.5": every capacitance in the .ext counts twice (cscale 2).
*   own capacitance (node lines, to the substrate net VSS): A 10, Y 25, n1# 5 -> 20, 50, 10 aF
*   coupling (cap lines): A-Y 4 -> 8, A-n1# 3 -> 6, Y-VSS 1.5 -> 3 aF
*   .ext totals: A = 20 + 8 + 6 = 34    Y = 50 + 8 + 3 = 61    n1# = 10 + 6 = 16
*                VSS = 20 + 50 + 10 + 3 = 83
* Below, the same in the units ext2spice and ngspice use (a, f, p, none = farad, an exponent):
*   A: C0 8 + C1 6 + C2 20 = 34;  Y: C0 8 + C3 53 = 61;  VSS: C2 20 + C3 53 + C4 4 + C5 6 = 83
*   n1#: C1 6 on n1#, C4 4 on n1#.t1, C5 6 on n1.n2 (the split nodes extresist names, which the
*   check counts on n1#) = 16
* The subcircuit "other" comes first; its capacitor counts on none of these nets.
.subckt other A Y
C9 A Y 1f
.ends
.subckt worked A Y VSS
X0 Y A n1# VSS sg13_lv_nmos w=0.48u l=0.13u
C0 A Y 8a
C1 A n1# 0.006f
C2 A VSS 0.00002p
C3 Y VSS 5.3e-17
C4 n1#.t1 VSS 0.004f
C5 n1.n2 VSS 0.006f $ **FLOATING
.ends
