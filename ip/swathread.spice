.include bias.spice
.include csa.spice
.include acc.spice
.include dac.spice
.include disc.spice

.subckt swathread IN HIT TH0 TH1 TH2 TH3 TH4 IREF VREF VDD VSS
xbias IREF VBN VBP IBD VDD VSS bias

* regulation loop closed here, REG drives CG
xcsa IN OUT REG REG VBN VBP VDD VSS csa

xacc OUT DIN VREF VSS acc
xdac VREF TH0 TH1 TH2 TH3 TH4 VTH VDD VSS dac
xdisc VTH DIN HIT IBD VDD VSS VDD VSS disc
.ends
