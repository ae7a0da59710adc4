* Column wire
.subckt column_wire COL VSS

* estimate the longest column run
* The compact array sits over the middle of the 2.5 mm line, so the end columns
* run about 1.2 mm to conveyors 1 and 16 after their 120 um in the array. Every
* column takes that longest run, so each bench sees the worst column.
xwire COL VSS cparasitic c=260f                      $ 1.3 mm at 0.2 fF/um
.ends column_wire
