* The cells of bench bitline
* column_core, extracted by Magic
.subckt column_core a b
.ends column_core
