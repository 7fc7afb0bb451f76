import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import model as model_bench
from measure import capacitors, controller, ngspice
from measure import system as measure
from measure.wrdata import MeasureError, emit, read_table, window_mean
from model import sensor
from model.loop import CLASSIC, RATIO, BlockValues, loaded_front_end, refined_count, run

ROOT = Path.cwd()
DECISIONS = 200
# the deck holds trim word 16
TRIM = 16
STOP = 222e-6
WAVES = ["v(clk)", "v(bit)", "v(en)", "v(rst_int)", "v(xdut.nint)", "v(xdut.vcm)", "v(xdut.vbeh)", "v(xdut.vbel)",
         "v(xdut.p2d)", "v(xdut.p2v)", "v(mode)", "i(vdda)", "i(vccd)", "i(vref)"]

FRONT_END_DECK = ROOT / "benches" / "system_front_end.sp"
SYSTEM_DECK = ROOT / "benches" / "system.sp"
BALANCE = {CLASSIC: "classic balance", RATIO: "ratio balance"}


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["vccd"] = os.environ.get("SIGNOFF_VCCD", settings["vdd"])
    return settings


def front_end(settings, folder):
    text = ngspice.run(folder, "front_end", FRONT_END_DECK.read_text().format(**settings))
    vbe_high = ngspice.printed(text, "v(vbeh)")[0]
    vbe_low = ngspice.printed(text, "v(vbel)")[0]
    return vbe_high, vbe_high - vbe_low


def capacitor_sets(settings, folder):
    """Capacitor sets at the corner's temperature and at both ends of the range."""
    mims = capacitors.converter_mims(Path(settings["netlist"]).read_text())
    temperatures = sorted({float(settings["temp"]), *model_bench.ENDS.values()})
    found = capacitors.measure(mims, f".include {settings['header']}", folder, temperatures)
    return {temperature: capacitors.sets(values) for temperature, values in found.items()}


def block_values(sets, vbe_high, delta_vbe, mode):
    return BlockValues(vbe_high=vbe_high, delta_vbe=delta_vbe, c_unit=sets["cv"], c_delta=sets["cd"],
                       c_trim=sets["ct"], c_int=sets["cint"], trim=TRIM, c_ratio=sets["cr"], mode=mode)


def packet_model_mu(values, folder, sets, temperature):
    """μ of the model with each packet type's error, as the model bench measures it at 0 °C and
    105 °C on its own short transient of the macro in the same balance, taken at the corner's
    temperature."""
    settings = model_bench.environment()
    gains = model_bench.ota_gain(settings, folder)
    packets = model_bench.converter(settings, folder, sets, gains)[values.mode]
    ends = list(model_bench.ENDS)
    error_up = sensor.between_ends([packets[end]["error_up"] for end in ends], temperature)
    error_down = sensor.between_ends([packets[end]["error_down"] for end in ends], temperature)
    up = values.step_up + float(error_up)
    down = values.step_down + float(error_down)
    return up / (up + down)


def transistor_run(settings, folder, mode):
    for name in ("atitherm_macro.spice", "atitherm_ctrl_cosim.spice"):
        if not (ROOT / "spice" / name).is_file():
            raise MeasureError(f"spice/{name} is missing")
    model = ROOT / "build" / "rtl" / "atitherm_ctrl.vvp"
    if not model.is_file():
        raise MeasureError(f"{model} is missing; run make rtl")
    link = folder / model.name
    link.unlink(missing_ok=True)
    link.symlink_to(model)
    # the controller samples the ratio pin when start rises, so the level is held from time zero
    ratio_level = settings["vccd"] if mode == RATIO else "0"
    deck = SYSTEM_DECK.read_text().format(root=ROOT, stop=STOP, waves=" ".join(WAVES), ratio_level=ratio_level,
                                          balance=BALANCE[mode], **settings)
    _, cpu = ngspice.timed_run(folder, "system", deck)
    return read_table(folder / "system_wave.txt", ["time"] + WAVES), cpu


def side_runs(settings, folder, values, sets):
    """The model's packet transient and the controller's power deck, which the whole-circuit
    run doesn't need, so they run beside it. The power deck holds ratio low and counts a fixed
    pattern of bits, so the classic run gives the controller's power for both balances and the
    ratio run leaves it out."""
    mu_packets = packet_model_mu(values, folder, sets, float(settings["temp"]))
    if values.mode == RATIO:
        return mu_packets, None
    return mu_packets, controller.active_power(settings, folder)


def main(argv):
    mode = RATIO if argv == ["--ratio"] else CLASSIC
    if argv not in ([], ["--ratio"]):
        print(f"system: unknown arguments {argv}; the only one is --ratio", file=sys.stderr)
        return 2
    try:
        settings = environment()
        folder = Path(settings["dir"])
        vdd = float(settings["vdd"])
        vccd = float(settings["vccd"])
        kelvin = float(settings["temp"]) + 273.15
        vbe_high, delta_vbe = front_end(settings, folder)
        sets = capacitor_sets(settings, folder)
        values = block_values(sets[float(settings["temp"])], vbe_high, delta_vbe, mode)
        with ThreadPoolExecutor(max_workers=1) as pool:
            side = pool.submit(side_runs, settings, folder, values, sets)
            wave, cpu = transistor_run(settings, folder, mode)
            mu_packets, controller_power = side.result()

        time = wave["time"]
        half = vdd / 2
        rises = measure.crossings(time, wave["v(clk)"], half)
        falls = measure.crossings(time, wave["v(clk)"], half, rising=False)
        edges = measure.counting_edges(rises, measure.reset_end(time, wave["v(rst_int)"], half), DECISIONS)
        bits = measure.logic_at(time, wave["v(bit)"], half, edges[:-1] - measure.SETTLE_BEFORE_EDGE)
        ones = int(bits.sum())
        # the controller's mode flop drives the macro's ratio pin through the whole conversion
        mode_seen = measure.logic_at(time, wave["v(mode)"], half, edges)
        if np.any(mode_seen != mode):
            raise MeasureError(f"mode left {mode} during the conversion")
        out = wave["v(xdut.nint)"] - wave["v(xdut.vcm)"]
        residue_start, residue_end = measure.residues(time, out, falls, edges)
        phase2 = np.maximum(wave["v(xdut.p2d)"], wave["v(xdut.p2v)"])
        changes = measure.changes_in_phase2(wave["v(bit)"], phase2, half)
        delta_end, vbe_high_end = measure.end_of_phase_voltages(
            time, wave["v(xdut.vbeh)"], wave["v(xdut.vbel)"], edges, falls, bits, ratio=mode == RATIO)
        start, stop = edges[0], edges[-1]
        delta_average = window_mean(time, wave["v(xdut.vbeh)"] - wave["v(xdut.vbel)"], start, stop)
        macro_power = -(window_mean(time, wave["i(vdda)"], start, stop) * vdd
                        + window_mean(time, wave["i(vccd)"], start, stop) * vccd
                        + window_mean(time, wave["i(vref)"], start, stop) * vdd)

        # the controller runs as RTL above, so its own vccd power comes from its kit-cell netlist
        power = None if controller_power is None else macro_power + controller_power

        model_bits, model_residue = run(values, DECISIONS, first_bit=int(bits[0]), residue=residue_start)
        ones_model = int(model_bits.sum())
        fine = refined_count(ones, DECISIONS, residue_start, residue_end, values)
        fine_model = DECISIONS * values.mu
        loaded = loaded_front_end(values, 8 * 2e-6, 2e-6, kelvin)
    except MeasureError as error:
        print(f"system: {error}", file=sys.stderr)
        return 1

    emit("mode", mode)
    emit("ones", ones)
    emit("ones_model", ones_model)
    emit("ones_error", measure.ones_error(ones, ones_model))
    emit("ones_fine", fine)
    emit("ones_fine_model", fine_model)
    emit("ones_fine_error", abs(fine - fine_model))
    emit("ones_fine_error_loaded_model", abs(fine - DECISIONS * loaded.mu))
    emit("ones_fine_packet_model", DECISIONS * mu_packets)
    emit("ones_fine_error_packet_model", abs(fine - DECISIONS * mu_packets))
    emit("first_bit", int(bits[0]))
    emit("residue_start_mv", residue_start * 1e3)
    emit("residue_end_mv", residue_end * 1e3)
    emit("changes_in_phase2", changes)
    emit("dvbe_model_mv", values.delta_vbe * 1e3)
    emit("dvbe_loaded_model_mv", loaded.delta_vbe * 1e3)
    emit("dvbe_avg_mv", delta_average * 1e3)
    emit("dvbe_end_mv", delta_end * 1e3)
    emit("dvbe_avg_error_uv", abs(delta_average - loaded.delta_vbe) * 1e6)
    emit("dvbe_end_error_uv", abs(delta_end - values.delta_vbe) * 1e6)
    emit("vbe_high_model_mv", values.vbe_high * 1e3)
    emit("vbe_high_end_mv", vbe_high_end * 1e3)
    emit("active_macro_uw", macro_power * 1e6)
    if power is not None:
        emit("active_uw", power * 1e6)
        emit("active_controller_uw", controller_power * 1e6)
    emit("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
