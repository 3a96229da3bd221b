* SEEDED NOISE SAMPLES
* Writes noise.dat for a deck's filesource: unit gaussian samples every 50 ps
* (the tnoise that noise.ctl sizes the rms for) from time zero to
* noise_until, zero before noise_from, drawn from the run's seed option.
* The deck sets noise_from and noise_until and includes this before its
* first analysis, since the filesource reads the file when an analysis
* starts. A filesource
* sets no breakpoint at its samples, where trrandom sets one at each, so the
* noise does not hold the deck's time step down.
setplot new
let noise_t = vector(floor(noise_until/50p) + 2)*50p
setscale noise_t
let noise_v = sgauss(noise_t)*(noise_t ge noise_from)
if $?wr_vecnames
  unset wr_vecnames
  wrdata noise.dat noise_v
  set wr_vecnames
else
  wrdata noise.dat noise_v
end
setplot const
