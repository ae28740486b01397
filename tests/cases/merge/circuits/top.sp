* Merge test top

.subckt top g d vss
X1 g d vss cell
.ends top
