# Noise estimate of the counting core

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The noise of the clocked channel is therefore estimated from a .noise analysis of kf_core held in precharge between packets (benches/noise.sp), and the charge noise of a packet is computed from the kT/C of the sampled injector unit. Such an estimate only holds if the kit's devices make noise in .noise, and the poly resistors are OSDI devices (r3_cmc) whose noise had not been checked.

## Kit resistors

One rppd (w = 1 um, l = 26 um) and one rhigh (w = 1 um, l = 10 um), each alone and fed by a test current with no dc, were compared with 4kT/R. The first check was the deck below, run with `ngspice -b` (ngspice 45) on the kit's corner libraries and its OSDI modules, the same files that signoff loads for benches/*.sp:

```
rppd and rhigh noise against 4kT/R
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

ia 0 a dc 0 ac 1
xra a 0 0 rppd w=1u l=26u
ib 0 b dc 0 ac 1
xrb b 0 0 rhigh w=1u l=10u

.control
ac lin 1 1k 1k
let ra = real(v(a))
let rb = real(v(b))
let kt4 = 4*1.380649e-23*(27+273.15)
let ea = sqrt(kt4*ra)
let eb = sqrt(kt4*rb)
print ra rb ea eb
noise v(a) ia lin 1 1k 1k
print onoise_spectrum inoise_spectrum
noise v(b) ib lin 1 1k 1k
print onoise_spectrum inoise_spectrum
.endc
.end
```

The slow and fast rows are the same deck with res_wcs at -20 C and res_bcs at 85 C.

| corner | resistor | R, Ohm | sqrt(4kTR), nV/sqrt(Hz) | .noise, nV/sqrt(Hz) |
|---|---|---|---|---|
| res_typ, 27 C | rppd | 6,749.8 | 10.5776 | 10.5776 |
| res_typ, 27 C | rhigh | 14,942.6 | 15.7382 | 15.7382 |
| res_wcs, -20 C | rppd | 7,368.7 | 10.1498 | 10.1498 |
| res_wcs, -20 C | rhigh | 20,739.5 | 17.0279 | 17.0279 |
| res_bcs, 85 C | rppd | 6,145.4 | 11.0250 | 11.0250 |
| res_bcs, 85 C | rhigh | 9,826.1 | 13.9410 | 13.9410 |

The two agree to within one part in a million, so the kit's poly resistors make their thermal noise at the device temperature, and no noise source is added beside them in the noise deck. The flicker terms of the model (kfn, afn) need a dc current and are not part of this check.

The noise deck repeats the check on the same two resistors at every corner and prints their noise against 4kT/R as rppd_noise_ratio and rhigh_noise_ratio. Both were 1 (to the six digits printed) at typical, slow and fast in `signoff sim signoff/kaoflux.toml noise --corner NAME`, commit 83167f8.

## What the estimate holds

The .noise analysis holds every device of the extracted core, kf_bias and the two comparators, the coil's 1.6 kOhm and the off-chip 10 MOhm, and the 50 Ohm of the reference sources. Below about 100 kHz the input-referred noise is mostly the 10 MOhm (40.7 fA/sqrt(Hz) at 27 C against 44.2 fA/sqrt(Hz) in all). Above it the noise rises in proportion to frequency, which is the OTA's input voltage noise driving the capacitance on the summing node.

The packet noise counts two kT/C samples of the code-1 unit (62.5 fF at typical), one when the top plate leaves vcm after the precharge and one when it leaves the summing node after the dump, so sqrt(2kTC) at the corner's temperature and cap_cmim. It leaves out the OTA noise that the dump samples with the unit, the comparators' decision noise and clock jitter, which a transient with noise sources would be needed for.
