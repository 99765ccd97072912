kavcol step: read cycle at code 32, pixel step of 150 mV at PIX

.include $ROOT/benches/read.inc

.save v(hs) v(hr) v(pix) v(pix_high) v(pix_low)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the read cycle
tran 1n 8u 0 1n
meas tran pix_before find v(pix) at=2.45u
meas tran pix_after find v(pix) at=3.99u
meas tran hr_held find v(hr) at=7.9u
meas tran hs_held find v(hs) at=7.9u
echo "pix_before = $&pix_before" > step.txt
echo "pix_after = $&pix_after" >> step.txt
echo "hr_held = $&hr_held" >> step.txt
echo "hs_held = $&hs_held" >> step.txt
echo "t_step = 2.5e-6" >> step.txt
echo "t_ref = 3.99e-6" >> step.txt
wrdata step.dat v(hs)
.endc
.end
