kedgegain noise: integrated differential output noise, 10 Hz to 100 kHz, +12 dB
* .noise over exactly 10 Hz..100 kHz: onoise_total is the integrated figure. The run log also
* holds each device's share (ptspersum 1, then print all in the integrated plot): the breakdown
* of the budget, thermal and 1/f parts apart.
* Default solver: KLU breaks .noise.
.include ../circuit/kedgegain_core.spice
.include ../circuit/kedgegain.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN kedgegain
.param code=7
Vinp inp_s 0 dc 0.32 ac 1
Vinn inn_s 0 dc 0.32
.control
noise v(outp,outn) vinp dec 20 10 100k 1
* the output density, noise_density.raw, for the datasheet's curve (the figure is below)
setplot noise1
write noise_density.raw onoise_spectrum
setplot noise2
echo "per-device integrated output noise, V rms (10 Hz to 100 kHz):"
print all
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
