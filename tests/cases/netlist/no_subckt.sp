* expect: no .subckt in the netlist
* line: 3
.end
