* isq_tap: NWell and substrate ties under the VDD and VSS rails; the ties are wires to VDD and VSS; no devices.
* Ports: power-clock rails in rail order (rail A first), then the static rails.
.subckt isq_tap PHI PHIB VDD VSS
.ends isq_tap
