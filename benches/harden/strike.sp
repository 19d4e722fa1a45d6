* {cell} at {corner}: {job}
.include {header}
.include {netlist}
.include {struck}
{params}
xdut {nodes} {cell}_struck
vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
cload {output} 0 {load}
.end
