"""Production trim: one reading at 1.8 V, 7.5 mA and 27 C picks the code, which is then held over supply, load and temperature."""
import argparse
import itertools
import os

from measure.waves import command_bench, emit, printed, run_deck

TARGET = 1.1
STEP = 0.005
RESET_CODE = 8
READING = {"vdd": 1.8, "iload": 7.5e-3, "temp": 27}
HELD = [{"vdd": vdd, "iload": iload, "temp": temp}
        for vdd, iload, temp in itertools.product((1.65, 1.95), (0.0, 15e-3), (-40, 105))]
# a loaded run needs the inductor to ramp to the load before the mean is taken
LOADED_STOP, IDLE_STOP, AVERAGE = 3e-6, 2e-6, 1.2e-6


def code_for(reading):
    """The divider tap that moves a reading taken at the reset code onto the target."""
    code = RESET_CODE - round((reading / TARGET - 1.0) / STEP)
    return max(0, min(15, code))


def deck(root, header, netlist, condition, code):
    stop = LOADED_STOP if condition["iload"] > 0 else IDLE_STOP
    bench = os.path.join(root, "benches")
    return f"""natrail trim condition
.include {header}
.include {netlist}
.include {bench}/board.sp
.include {bench}/inductor.sp
.include {root}/cells/natrail.sp
.temp {condition['temp']}
.param vdd={condition['vdd']} range_sel=0 trim_code={code} iload={condition['iload']} cext=20p
xdut vin_die vss_die pgnd_die vout sw vref iref en range trim0 trim1 trim2 trim3 natrail
ven en_source 0 {{vdd}}
iload vout vss_die {{iload}}
.ic v(xdut.xcore.stage)={{vdd}} v(xdut.xdriver.hold)={{vdd}} v(xdut.xdriver.hold_b)=0
.option interp
.control
set num_threads=1
save v(vout) v(vss_die)
tran 1n {stop:g}
rusage time
let output = v(vout) - v(vss_die)
meas tran vout_mean avg output from={stop - AVERAGE:g} to={stop:g}
.endc
.end
"""


def simulate(root, header, netlist, folder, name, condition, code):
    output = run_deck(folder, name, deck(root, header, netlist, condition, code))
    return printed(output, "vout_mean", name)


def main():
    parser = argparse.ArgumentParser()
    parser.parse_args()
    root = os.getcwd()
    header, netlist, folder = command_bench()
    reading = simulate(root, header, netlist, folder, "reading", READING, RESET_CODE)
    code = code_for(reading)
    held = [simulate(root, header, netlist, folder, f"held{index}", condition, code)
            for index, condition in enumerate(HELD)]
    emit("reading_v", reading)
    emit("error_before_pct", 100.0 * (reading / TARGET - 1.0))
    print(f"code = {code}")
    emit("vout_min_v", min(held))
    emit("vout_max_v", max(held))


if __name__ == "__main__":
    main()
