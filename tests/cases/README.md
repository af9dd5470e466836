# Test cases

Inputs that the project writes itself. Each generated file names its generator here.

| file | generator | contents |
|---|---|---|
| loop_params_<corner>.json | `make loop-params CORNER=<corner>` (benches/loop.py with `--params`, outside signoff, kit spinit) | the loop model's parameters from the block runs at that corner on the schematic, read by the control logic's bench for its cold starts |
| band_hold_<process>.json | `make band-hold` (benches/band_hold.py, outside signoff, kit spinit) | tuning curves near 4.0 GHz and the pump current at codes 0 and 31 of tt, ss and ff at -40 °C and 1.71 V and at 125 °C and 1.89 V, on the schematic |
| duty_temperature.json | `make duty-fit` (benches/duty_fit.py, outside signoff, kit spinit) | duty cycle of the corrector's out and outb and the Q delay of every trim code at tt and ff, 1.71 V, low R and C, at -40 and 125 °C, on the schematic, read by model/trims.py |
