# Test cases

Inputs that the project writes itself. Each generated file names its generator here.

| file | generator | contents |
|---|---|---|
| loop_params_<corner>.json | `make loop-params CORNER=<corner>` (benches/loop.py with `--params`, outside signoff, kit spinit) | the loop model's parameters from the block runs at that corner on the schematic, read by the control logic's bench for its cold starts |
