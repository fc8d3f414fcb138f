* a schematic that holds another cell only
.subckt other_cell a b
R1 a b 50
.ends other_cell
