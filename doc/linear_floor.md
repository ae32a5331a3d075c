# Linear floor of the THD measurement

The linear floor bench replaces the buffer and the sampling switch with a 50 ohm resistor into an ideal 1 pF capacitor. It drives that load from the 10 MHz, 400 mVpp tone through the same 2 kOhm and 100 fF source as the THD runs, with their timing (256 points a period, 3 settling periods, 8 recorded periods) and their options (`.options method=gear reltol=1e-4`). It holds no transistor and no kit device, so it needs no model library and has no corner. Whatever distortion it shows comes from integration, interpolation and the FFT. The method must read below -90 dB here.

It was run once with ngspice 45 in a scratch folder and measured with the project's THD code. You can repeat it from the project's root ($ROOT) with:

```
mkdir -p /tmp/linear_floor && cd /tmp/linear_floor
ngspice -b $ROOT/benches/linear_floor.sp > ngspice.log
cd $ROOT && python3 -m scoria.thd /tmp/linear_floor/tran.txt --freq 10e6 --periods 8 --node 'v(samp)'
```

| Figure on samp | Value |
| --- | --- |
| THD, harmonics 2 to 7 | -145.4 dB |
| HD2 | -153.1 dB |
| HD3 | -153.1 dB |
| Fundamental | 0.198 V |

Note that this run cannot show the numerical distortion that step control adds around nonlinear devices. On a PMOS follower ahead of an NMOS follower, built from kit devices and run at tt, reltol of 1e-3, 1e-4 and 1e-5 with the maximum step at one or one quarter of the time step gave THD within 0.1 dB of each other. HD3 moved by about 0.5 dB at 1e-3 alone, so the THD runs use 1e-4.
