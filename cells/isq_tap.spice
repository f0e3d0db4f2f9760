* isq_tap schematic
* Ports: power-clock rails in rail order (rail A first), then the static rails.
.subckt isq_tap PHI PHIB VDD VSS
* NWell and substrate ties under the VDD and VSS rails, wires to VDD and VSS, no devices
.ends isq_tap
