* charz_caps capacitor-only cell
* Test cell of the characteriser's pin-capacitance measurement, with made-up values. PHI has
* 0.10 fF to VSS, 0.05 fF to VDD and 0.02 fF to PHIB. PHIB has 0.07 fF to VSS and the 0.02 fF to PHI.
.subckt charz_caps PHI PHIB VDD VSS
C0 PHI VSS 0.10f
C1 PHI VDD 0.05f
C2 PHI PHIB 0.02f
C3 PHIB VSS 0.07f
.ends charz_caps
