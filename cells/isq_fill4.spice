* isq_fill4 schematic
* Ports: power-clock rails in rail order (rail A first), then the static rails.
.subckt isq_fill4 PHI PHIB VDD VSS
* rails only (Metal1 VDD/VSS, Metal2 power-clock rails A and B), no devices
.ends isq_fill4
