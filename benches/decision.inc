* Comparator decision numerics

* Gear integration at reltol 1e-4 is used wherever the comparator is clocked. Under
* trapezoidal integration at reltol 1e-3 with a 5 ns maximum step the StrongARM's
* decision was not monotonic in its input at ff_hot; the comparator's sweep deck
* compares this setting with a tight reference at every corner.
.option method=gear reltol=1e-4
