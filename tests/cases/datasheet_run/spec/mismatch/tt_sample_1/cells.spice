* The cells of bench mismatch
* amp
.subckt amp a b
.ends
