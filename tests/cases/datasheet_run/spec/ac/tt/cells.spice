* The cells of bench demo
* core, extracted by Magic
.subckt core a b
.ends
* amp
.subckt amp a b
.ends
