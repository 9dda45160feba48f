"""natrail_ctrl in Icarus, alone against the bench's reference model and then driving the behavioural model in ngspice."""
import os
import re
import shutil
import subprocess
import sys

from measure.trim import RESET_CODE, STEP, TARGET
from measure.waves import WaveError, compile_model, emit, printed, run_deck

SOURCES = ["logic/natrail_ctrl_bench.sv", "logic/natrail_ctrl.sv"]
BENCH_FIGURES = ("checks", "failures", "unknown_after_reset")
MINIMUM_CHECKS = 1000

HALF_PERIOD = 10e-9
VDD = 1.8
LOAD_OHMS = 110
STOP = 12e-6
# frame start, the frame, and the window in which vout is averaged for it
FRAMES = [
    (0.5e-6, 0b1000_1000, (4e-6, 6e-6)),
    (6e-6, 0b1000_1100, (8e-6, 10e-6)),
    (10e-6, 0b0000_1100, (11.5e-6, 12e-6)),
]
RESET_END = 0.2e-6
RESET_WINDOW = (0.3e-6, 0.5e-6)
# a shut-down output is below this, and an enabled one within this share of the target
OFF_LIMIT = 0.1
ON_TOLERANCE = 0.05
STEP_TOLERANCE = 0.3


def run_folder(root):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "logic_work")
    os.makedirs(folder, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if not path:
        raise WaveError(f"{name} is not installed")
    return path


def compile_verilog(folder, output, sources):
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", output, *sources],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise WaveError(f"iverilog failed on {' '.join(sources)}:\n{result.stderr.strip()}")


def parse_bench(text):
    """The bench's three counts, each printed exactly once."""
    counts = {}
    for name in BENCH_FIGURES:
        found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(found) != 1:
            raise WaveError(f"the bench printed {name} {len(found)} times, not once")
        counts[name] = int(found[0])
    if counts["checks"] < MINIMUM_CHECKS:
        raise WaveError(f"the bench made {counts['checks']} checks, fewer than {MINIMUM_CHECKS}")
    return counts


def run_bench(root, folder):
    program = os.path.join(folder, "natrail_ctrl_bench.vvp")
    compile_verilog(folder, program, [os.path.join(root, source) for source in SOURCES])
    result = subprocess.run([tool("vvp"), "-n", program], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "natrail_ctrl_bench.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveError(f"vvp exited with {result.returncode}; see {folder}/natrail_ctrl_bench.log")
    counts = parse_bench(result.stdout)
    for line in result.stdout.splitlines():
        if line.startswith("mismatch"):
            print(line, file=sys.stderr)
    return counts


def stimulus():
    """Timed rows of rst_b, sclk, csb and sdi for d_source, a frame msb first with sdi moving on falling edges."""
    # times are kept in whole picoseconds, since edges computed two ways must fall on one row
    half = round(HALF_PERIOD * 1e12)
    events = {0: {"rst_b": 0, "sclk": 0, "csb": 1, "sdi": 0}, round(RESET_END * 1e12): {"rst_b": 1}}
    for start, frame, _ in FRAMES:
        start = round(start * 1e12)
        events.setdefault(start, {})["csb"] = 0
        for index in range(8):
            edge = start + 2 * half * index
            events.setdefault(edge, {})["sdi"] = (frame >> (7 - index)) & 1
            events.setdefault(edge + half, {})["sclk"] = 1
            events.setdefault(edge + 2 * half, {})["sclk"] = 0
        events.setdefault(start + 17 * half, {})["csb"] = 1
    state, rows = {}, []
    for time in sorted(events):
        state.update(events[time])
        rows.append(f"{time}e-12 " + " ".join(f"{state[name]}s" for name in ("rst_b", "sclk", "csb", "sdi")))
    return "\n".join(rows) + "\n"


def model_deck(root, program, osdi):
    bench = os.path.join(root, "benches")
    measures = [f"meas tran vout_reset avg v(vout) from={RESET_WINDOW[0]:g} to={RESET_WINDOW[1]:g}"]
    for index, (_, _, (begin, end)) in enumerate(FRAMES):
        measures.append(f"meas tran vout_frame{index} avg v(vout) from={begin:g} to={end:g}")
        for pin in ("en", "range", "trim0", "trim1", "trim2", "trim3"):
            measures.append(f"meas tran {pin}_frame{index} find v({pin}_pin) at={end:g}")
    measures = "\n".join(measures)
    return f"""natrail_ctrl in d_cosim driving the behavioural model
.param vdd={VDD} range_sel=0 trim_code={RESET_CODE} cext=20p
.include {bench}/board.sp
.include {bench}/inductor.sp

nmodel vin_die vss_die pgnd_die vout sw vref iref en_pin range_pin trim0_pin trim1_pin trim2_pin trim3_pin natrail
.model natrail natrail_model
* natrail_power's vin decoupling and damper, which the model leaves out. Without them the die's vin
* is the pad alone, and the model's switch edges ring it on the bond wire until the run stops.
cdecouple vin_die vss_die 200p
cdamper vin_die damper 300p
rdamper damper vss_die 2
* a resistive load, so that vout falls to zero once en is low
rload vout vss_die {LOAD_OHMS}
.option method=gear

* the board's own control sources are left idle, since the register drives the pins
ven en_source 0 0

* host port, read by d_source
astimulus [rst_b sclk csb sdi] host
.model host d_source input_file="stimulus.txt"

acontrol [rst_b sclk csb sdi] [sdo en_bit range_bit trim3_bit trim2_bit trim1_bit trim0_bit] control
.model control d_cosim simulation="ivlng" sim_args=["{program}"]

* logic levels at vdd through the pins' own 1 kohm
adrive [en_bit range_bit trim0_bit trim1_bit trim2_bit trim3_bit] [en_drive range_drive trim0_drive trim1_drive trim2_drive trim3_drive] to_vin
.model to_vin dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=1n t_fall=1n
ren_pin en_drive en_pin 1k
rrange_pin range_drive range_pin 1k
rtrim0_pin trim0_drive trim0_pin 1k
rtrim1_pin trim1_drive trim1_pin 1k
rtrim2_pin trim2_drive trim2_pin 1k
rtrim3_pin trim3_drive trim3_pin 1k

.control
pre_osdi {osdi}
set num_threads=1
save v(vout) v(en_pin) v(range_pin) v(trim0_pin) v(trim1_pin) v(trim2_pin) v(trim3_pin)
tran 1n {STOP:g}
rusage time
{measures}
.endc
.end
"""


def pin_code(output, index):
    """en, range and trim as the pins stood at the end of a frame's window, read at vdd/2."""
    level = {pin: printed(output, f"{pin}_frame{index}", "logic_model") > VDD / 2
             for pin in ("en", "range", "trim0", "trim1", "trim2", "trim3")}
    trim = sum(level[f"trim{bit}"] << bit for bit in range(4))
    return (level["en"] << 7) | (level["range"] << 6) | trim


def judge_model(output):
    """Failures of the model run, each reported, and the figures it gives."""
    misses = []
    for index, (_, frame, _) in enumerate(FRAMES):
        pins = pin_code(output, index)
        if pins != frame & 0b1100_1111:
            misses.append(f"pins after frame {index} read {pins:08b}, not {frame & 0b1100_1111:08b}")

    reset = printed(output, "vout_reset", "logic_model")
    code8, code12, off = (printed(output, f"vout_frame{index}", "logic_model") for index in range(3))
    if abs(reset) > OFF_LIMIT:
        misses.append(f"vout is {reset:.4g} V under reset, with en low")
    if abs(off) > OFF_LIMIT:
        misses.append(f"vout is {off:.4g} V after en was written low")
    if abs(code8 / TARGET - 1) > ON_TOLERANCE:
        misses.append(f"vout is {code8:.4g} V at the reset code, not within {ON_TOLERANCE:.0%} of {TARGET} V")

    # vout rises by one step a code, as the production trim assumes
    codes = (FRAMES[1][1] & 0xF) - (FRAMES[0][1] & 0xF)
    step = (code12 - code8) / codes
    wanted = STEP * TARGET
    if abs(step / wanted - 1) > STEP_TOLERANCE:
        misses.append(f"vout moves {1e3 * step:.4g} mV a code, not {1e3 * wanted:.4g} mV within {STEP_TOLERANCE:.0%}")
    figures = {"vout_enabled_v": code8, "trim_step_mv": 1e3 * step, "vout_shutdown_mv": 1e3 * off}
    return misses, figures


def run_model(root, folder):
    osdi = compile_model(root, folder)
    # d_cosim counts time in Icarus's ticks, and natrail_ctrl has no timescale of its own,
    # so one is compiled ahead of it rather than leaving Icarus's default of 1 s
    timescale = os.path.join(folder, "timescale.sv")
    with open(timescale, "w") as handle:
        handle.write("`timescale 1ns / 1ps\n")
    program = os.path.join(folder, "natrail_ctrl.vvp")
    compile_verilog(folder, program, [timescale, os.path.join(root, "logic/natrail_ctrl.sv")])
    with open(os.path.join(folder, "stimulus.txt"), "w") as handle:
        handle.write(stimulus())
    output = run_deck(folder, "logic_model", model_deck(root, program, osdi))
    # d_source and d_cosim report a bad file or port on the log and let the run go on
    with open(os.path.join(folder, "logic_model.log")) as handle:
        errors = [line.strip() for line in handle if re.search(r"(?i)\berror\b", line)]
    if errors:
        raise WaveError(f"the model run reported {errors[0]}; see {folder}/logic_model.log")
    return judge_model(output)


def main():
    root = os.getcwd()
    try:
        folder = run_folder(root)
        counts = run_bench(root, folder)
        misses, figures = run_model(root, folder)
        for miss in misses:
            print(f"model run: {miss}", file=sys.stderr)
        for name, value in figures.items():
            emit(name, value)
    except (WaveError, OSError) as error:
        sys.exit(f"logic: {error}")
    print(f"checks = {counts['checks']}")
    print(f"failures = {counts['failures'] + len(misses)}")
    print(f"unknown_after_reset = {counts['unknown_after_reset']}")


if __name__ == "__main__":
    main()
