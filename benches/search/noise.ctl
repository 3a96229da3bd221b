* SEEDED INPUT NOISE
* Devices are silent in transient, so the deck's seeded source of sample
* time tnoise and rms nsig stands in for the front end's own noise. Its
* density is the rms of the input-referred spectrum over the band, from
* .noise at the current codes. ngspice's own integrated total read it 1.8
* times low at tt_1p20V_25C, where the tank's gain peaks inside the band,
* and nan at the slow cold corner.
setplot const
let noise_sigma = 0
let input_noise_nv = 0
alterparam tnoise = 50p
reset
noise v($tank_p, $tank_n) vac lin 41 3.5G 4.5G
setplot previous
let density = sqrt(mean(inoise_spectrum^2))
let noise_sigma = density*sqrt(1/(2*50p))
let input_noise_nv = density*1e9
setplot const
echo "input_noise_nv = $&input_noise_nv"
if noise_sigma > 0
else
  echo "error: no input noise from .noise"
  quit 1
end
alterparam nsig = $&noise_sigma
