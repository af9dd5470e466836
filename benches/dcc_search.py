#!/usr/bin/env python3
"""The controller's duty trim search in real time: the output path and its four sensors as transistors,
the synchroniser and the four trim searches of rtl/ in Icarus through d_cosim, clk_ctl at 62.5 MHz."""
import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import dcc, divider  # noqa: E402
from benches.site import ROOT, TRANSIENT, BenchError, Site, report  # noqa: E402
from model.measure import MeasureError  # noqa: E402

CTL_PERIOD = 16e-9
# run rises after the chain has settled, and five 64-cycle steps and the synchroniser follow
RESET_RELEASE = 40e-9
RUN_START = 56e-9
STOP = 5.4e-6
# only the last stretch of the analog outputs is kept, for the duty cycles at the final codes
KEEP = 60e-9

# The synchroniser and the four searches as in the controller, with one input and one output vector.
WRAPPER = """module duty_search_logic (
  input  logic [6:0]  inputs,
  output logic [23:0] outputs
);

  logic       clk, rst_n, run;
  logic [3:0] duty_high, done;
  logic [4:0] code_i, code_ib, code_q, code_qb;

  // sensors and searches in the order qb, q, ib, i from the top bit down
  assign {clk, rst_n, run} = inputs[6:4];
  assign outputs = {done, code_qb, code_q, code_ib, code_i};

  pll_ctrl_sync2 #(.WIDTH(4)) duty_sync (
    .clk(clk), .rst_n(rst_n), .d(inputs[3:0]), .q(duty_high));

  pll_ctrl_duty_trim duty_trim_i (
    .clk(clk), .rst_n(rst_n), .run(run), .duty_high(duty_high[0]), .code(code_i), .done(done[0]));

  pll_ctrl_duty_trim duty_trim_ib (
    .clk(clk), .rst_n(rst_n), .run(run), .duty_high(duty_high[1]), .code(code_ib), .done(done[1]));

  pll_ctrl_duty_trim duty_trim_q (
    .clk(clk), .rst_n(rst_n), .run(run), .duty_high(duty_high[2]), .code(code_q), .done(done[2]));

  pll_ctrl_duty_trim duty_trim_qb (
    .clk(clk), .rst_n(rst_n), .run(run), .duty_high(duty_high[3]), .code(code_qb), .done(done[3]));

  // ngspice keeps no event history before the start of its save window, so the steps are logged here
  integer steps;
  initial steps = $fopen("search_steps.txt", "w");
  always @(posedge clk)
    $fwrite(steps, "%0t %b %b %b %b %0d %0d %0d %0d %b %b %b %b\\n", $time, inputs[0], inputs[1], inputs[2],
            inputs[3], code_i, code_ib, code_q, code_qb, done[0], done[1], done[2], done[3]);

endmodule
"""

LOGGED = tuple(f"hi_{name}" for name in dcc.CHANNELS) + tuple(f"code_{name}" for name in dcc.CHANNELS) \
    + tuple(f"done_{name}" for name in dcc.CHANNELS)

OUTPUT_BITS = [f"done_{name}" for name in reversed(dcc.CHANNELS)] \
    + [f"trim_{name}{bit}" for name in reversed(dcc.CHANNELS) for bit in range(4, -1, -1)]


def compile_logic(site):
    wrapper = site.dir / "duty_search_logic.sv"
    wrapper.write_text(WRAPPER)
    commands = site.dir / "duty_search.f"
    commands.write_text("+timescale+1ps/1ps\n")
    image = site.dir / "duty_search"
    sources = [ROOT / "rtl" / "pll_ctrl_sync2.sv", ROOT / "rtl" / "pll_ctrl_duty_trim.sv", wrapper]
    result = subprocess.run(["iverilog", "-g2012", "-f", str(commands), "-o", str(image),
                             "-s", "duty_search_logic", *map(str, sources)], capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"the search logic did not compile:\n{result.stderr}")
    return image


def deck(site, image, stop):
    vdd = site.vdd
    state = dcc.initial_state(site)
    half = CTL_PERIOD / 2
    digital_in = ["d_clk", "d_rst_n", "d_run"] + [f"d_hi_{name}" for name in reversed(dcc.CHANNELS)]
    digital_out = [f"d_{name}" for name in OUTPUT_BITS]
    saves = " ".join(f"v({name})" for name in dcc.OUTPUTS + tuple(f"hi_{name}" for name in dcc.CHANNELS))
    return "\n".join([
        "duty trim search in real time",
        *site.includes(),
        divider.AREAS,
        TRANSIENT,
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        divider.source_front(dcc.SOURCE_HZ, vdd),
        dcc.chain_netlist(),
        # clk_ctl rises at the inverter output a half period in, with the averages near their start
        f"vctl clk_ctl_b 0 pulse({vdd:.4g} 0 {half:.4g} 100p 100p {half - 100e-12:.4g} {CTL_PERIOD:.4g})",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 100e-12:.4g} {vdd:.4g})",
        f"vrun run 0 pwl(0 0 {RUN_START:.4g} 0 {RUN_START + 100e-12:.4g} {vdd:.4g})",
        f"aadc [{' '.join(name[2:] for name in digital_in)}] [{' '.join(digital_in)}] to_logic",
        f".model to_logic adc_bridge(in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=1p fall_delay=1p)",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] search",
        f'.model search d_cosim simulation="ivlng" sim_args=["{image}"] delay=1e-12',
        f"adac [{' '.join(digital_out)}] [{' '.join(OUTPUT_BITS)}] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=30p t_fall=30p)",
        *(f"cw_done_{name} done_{name} vss 1f" for name in dcc.CHANNELS),
        divider.bias_nodeset(vdd),
        dcc.ic_lines(state),
        f".save {saves}",
        ".control",
        f"tran {dcc.STEP:.4g} {stop:.4g} {stop - KEEP:.4g} {dcc.STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata search_outputs.txt {saves}",
        ".endc",
        ".end",
        "",
    ])


def read_steps(path):
    """Rows of the logic's log, one a control clock edge: time in seconds, then the sensor, code and done
    of i, ib, q and qb as logged."""
    rows = []
    for line in Path(path).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) != len(LOGGED) + 1:
            raise MeasureError(f"{path}: unreadable line: {line.strip()}")
        rows.append((int(fields[0]) * 1e-12, dict(zip(LOGGED, fields[1:]))))
    if not rows:
        raise MeasureError(f"{path}: no clock edge logged")
    return rows


def logged(rows, name, time):
    """A logged value at the last clock edge before time, as an integer; unknown fails."""
    earlier = [values[name] for at, values in rows if at <= time]
    if not earlier or not earlier[-1].isdigit():
        raise MeasureError(f"{name} is {earlier[-1] if earlier else 'not logged'} at {time:.4e} s")
    return int(earlier[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="a corner of the locked limits")
    parser.add_argument("--seed", type=int, help="switch on the kit's mismatch with this seed")
    parser.add_argument("--stop", type=float, default=STOP, help="length of the run in seconds")
    args = parser.parse_args()
    def work():
        site = Site("dcc_search", args.corner, seed=args.seed)
        image = compile_logic(site)
        waves = site.run("search", deck(site, image, args.stop), data="search_outputs.txt")
        rows = read_steps(site.dir / "search_steps.txt")

        figures = {}
        # the code of each step, read in its middle
        for step in range(dcc.BITS):
            at = RUN_START + (step + 0.5) * 64 * CTL_PERIOD
            for channel in dcc.CHANNELS:
                figures[f"step{step + 1}_code_{channel}"] = logged(rows, f"code_{channel}", at)
        end = waves["time"][-1]
        for channel in dcc.CHANNELS:
            if logged(rows, f"done_{channel}", end) != 1:
                raise MeasureError(f"the search on {channel} was not done at {end:.4e} s")
            figures[f"code_{channel}"] = logged(rows, f"code_{channel}", end)
        level = site.vdd / 2
        start = end - (2 * dcc.MEAN_CYCLES + 0.5) * dcc.OUTPUT_PERIOD
        duties = {name: dcc.settled_duty(waves["time"], waves[f"v({name})"], level, start, name)
                  for name in dcc.OUTPUTS}
        figures["duty_i_pct"] = dcc.worse_of(duties["clk_i"], duties["clk_ib"])
        figures["duty_q_pct"] = dcc.worse_of(duties["clk_q"], duties["clk_qb"])
        for name, duty in duties.items():
            figures[f"duty_{name}_pct"] = duty
        figures["cpu_s"] = site.cpu_total()
        return figures

    return report(work)


if __name__ == "__main__":
    sys.exit(main())
