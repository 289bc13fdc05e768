* two resistors for the current-noise parser
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 3k
.control
set num_threads=1
noise v(out) vin dec 10 1k 10k 1
setplot noise1
set filetype=ascii
write noise_two_resistors.raw
echo analysis done
.endc
.end
