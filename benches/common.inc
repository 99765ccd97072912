* kavcol bench supplies and control drive

* Control inputs are driven through 200 ohm with 2 ns edges, as a kit buffer would.
.subckt kavcol_drive IN OUT
rdrive IN OUT 200
.ends
