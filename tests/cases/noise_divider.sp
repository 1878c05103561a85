* Known-answer noise record, 50 ohm source into a 50 ohm shunt at 290 K
.options temp=16.85
vemf emf 0 dc 0 ac 1
rs emf rfin 50
rin rfin 0 50
eop outp 0 rfin 0 10
eon outn 0 rfin 0 -10

.control
set num_threads=1
noise v(outp,outn) vemf lin 300 10meg 3g
setplot noise1
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
