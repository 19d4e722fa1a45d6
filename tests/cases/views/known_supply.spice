* A buffer of ideal switches whose supply current is known by hand
.subckt known_supply A Y VDD VSS
.model switch sw vt=0.6 vh=0 ron=20k roff=1e12
cin A VSS 3f
* inner node, charged from VDD while A is high
sp1 VDD n A VSS switch
sn1 n VSS VDD A switch
cinner n VSS 2f
sp2 VDD Y A VSS switch
sn2 Y VSS VDD A switch
rleak VDD VSS 1.2g
.ends known_supply
