.subckt acc CIN COUT VREF VSS

* coupling capacitor, 2 pF
xcac COUT CIN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* bias resistor, 520k for tau_ac about 1 us
* narrow poly because only the product with cac matters
xrac0 COUT nac1 VSS sky130_fd_pr__res_high_po w=0.35 l=129.5
xrac1 nac1 nac2 VSS sky130_fd_pr__res_high_po w=0.35 l=129.5
xrac2 nac2 nac3 VSS sky130_fd_pr__res_high_po w=0.35 l=129.5
xrac3 nac3 VMID VSS sky130_fd_pr__res_high_po w=0.35 l=129.5

* vmid filter, 200k and 2 pF
xrm0 VREF nm1 VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
xrm1 nm1 VMID VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
xcm VMID VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* wire loads, estimates
* bottom plate of xcac faces the low-impedance CIN
cw0 CIN VSS 30f
cw1 COUT VSS 10f
cw2 VMID VSS 5f
.ends
