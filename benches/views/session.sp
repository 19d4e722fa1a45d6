* {cell} at {corner}: {job}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.temp {temp}
.include {netlist}
xdut {nodes} {cell}
vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
{loads}
.option {options}
.end
