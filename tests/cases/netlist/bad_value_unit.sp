* expect: parameter w='7um' is not a number
* line: 4
.subckt dec A B
XC1 A B cap_cmim w=7um l=7u
.ends dec
