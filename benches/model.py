import os
import resource
import sys
from pathlib import Path

import numpy as np

from measure import capacitors, ngspice
from measure import model as measure
from measure.frontend import integrated_noise
from measure.wrdata import MeasureError, emit, read_table
from model import sensor
from model.loop import CLASSIC, RATIO
from model.trim import READ_WORD, TRIM_TEMPERATURE, TrimReadingError, pick_word

ROOT = Path.cwd()
ENDS = {"cold": sensor.COLD, "hot": sensor.HOT}
# one transient of both balances: the classic reset, one skipped cycle and six counted packets
# up to the split, then the ratio reset, one skipped cycle and six more
STOP = "19.1u"
WINDOWS = {CLASSIC: (0.0, 10.3e-6), RATIO: (10.3e-6, 19.1e-6)}
SWEEP = np.round(np.arange(0.0, 105.0 + 1e-9, 0.05), 2)
NOISE_SEED = 6510
READING_DRAW, UNTRIMMED_DRAW, TRIMMED_DRAW, RATIO_DRAW = 1, 2, 3, 4
PACKET_COLUMNS = ["time", "v(clk)", "v(bit)", "v(rst_int)", "v(xdut.nint)", "v(xdut.vcm)"]


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["root"] = str(ROOT)
    settings["stop"] = STOP
    seed = os.environ.get("SIGNOFF_SEED", "")
    settings["sample"] = int(seed) if seed.strip() else 0
    return settings


def simulate(settings, folder, name):
    deck = (ROOT / "benches" / f"{name}.sp").read_text().format(**settings)
    return ngspice.run(folder, name, deck)


def front_end(settings, folder):
    simulate(settings, folder, "model_frontend")
    sweep = read_table(folder / "model_frontend_sweep.txt", ["temp-sweep", "v(vbeh)", "v(vbel)"])
    temperatures, vbe_high, delta_vbe = measure.front_end_sweep(sweep)
    noise = {}
    for node in ("high", "low"):
        for end in ENDS:
            spectrum = read_table(folder / f"model_noise_{node}_{end}.txt", ["frequency", "onoise_spectrum"])
            noise[node, end] = integrated_noise(spectrum["frequency"], spectrum["onoise_spectrum"])
    return temperatures, vbe_high, delta_vbe, noise


def ota_gain(settings, folder):
    gains = ngspice.printed(simulate(settings, folder, "model_ota"), "gain")
    if len(gains) != len(ENDS):
        raise MeasureError(f"the OTA deck printed {len(gains)} gains for {len(ENDS)} temperatures")
    return dict(zip(ENDS, gains))


def converter(settings, folder, capacitor_sets, gains):
    """Packet errors and the reset decision of both balances at both ends of the range, on the
    macro's own front end."""
    simulate(settings, folder, "model_converter")
    own = read_table(folder / "model_converter_dc.txt", ["temp-sweep", "v(xdut.vbeh)", "v(xdut.vbel)"])
    if not np.allclose(own["temp-sweep"], list(ENDS.values())):
        raise MeasureError(f"the macro's dc sweep ran at {own['temp-sweep']} °C")
    results = {CLASSIC: {}, RATIO: {}}
    for index, (end, temperature) in enumerate(ENDS.items()):
        run = read_table(folder / f"model_packets_{end}.txt", PACKET_COLUMNS)
        values = capacitor_sets[temperature]
        vbe_high = float(own["v(xdut.vbeh)"][index])
        delta_vbe = vbe_high - float(own["v(xdut.vbel)"][index])
        keep = sensor.transfer_pole(values["cv"], values["cd"], values["ct"], values["cint"], gains[end])
        tables = {mode: measure.balance_window(run, *window) for mode, window in WINDOWS.items()}
        # both balances share Cint and the OTA, so one leak is fitted to all their packets
        leak = measure.packet_leak_runs([(table, mode) for mode, table in tables.items()], vbe_high, delta_vbe, values)
        for mode, table in tables.items():
            up, down, counts, left_out = measure.packet_errors(table, vbe_high, delta_vbe, values, keep, mode)
            spread_up, spread_down = measure.packet_spread(table, vbe_high, delta_vbe, values, keep, mode)
            results[mode][end] = {
                "error_up": up, "error_down": down, "mu_error_counts": counts, "packets_left_out": left_out,
                "spread_up": spread_up, "spread_down": spread_down,
                "first_bit": measure.first_bit(table), "wrong_decisions": measure.wrong_decisions(table),
                "leak": leak}
    return results


def block_values(settings, folder):
    temperatures, vbe_high, delta_vbe, noise = front_end(settings, folder)
    gains = ota_gain(settings, folder)
    mims = capacitors.converter_mims(Path(settings["netlist"]).read_text())
    found = capacitors.measure(mims, f".include {settings['header']}", folder, list(ENDS.values()))
    capacitor_sets = {temperature: capacitors.sets(values) for temperature, values in found.items()}
    packets = converter(settings, folder, capacitor_sets, gains)

    # the kit's MIM has no temperature coefficient worth keeping, so the model takes the mean
    mean = {role: float(np.mean([found_set[role] for found_set in capacitor_sets.values()]))
            for role in capacitors.ROLES}
    part = sensor.Part(
        temperatures=temperatures.tolist(), vbe_high=vbe_high.tolist(), delta_vbe=delta_vbe.tolist(),
        c_unit=mean["cv"], c_delta=mean["cd"], c_trim=mean["ct"], c_int=mean["cint"],
        error_up=ends(packets[CLASSIC], "error_up"),
        error_down=ends(packets[CLASSIC], "error_down"),
        gain=tuple(gains[end] for end in ENDS),
        noise_high=tuple(noise["high", end] for end in ENDS),
        noise_low=tuple(noise["low", end] for end in ENDS),
        first_bit=ends(packets[CLASSIC], "first_bit"),
        c_ratio=mean["cr"],
        error_up_ratio=ends(packets[RATIO], "error_up"),
        error_down_ratio=ends(packets[RATIO], "error_down"),
        first_bit_ratio=ends(packets[RATIO], "first_bit"))
    return part, packets


def ends(packets, name):
    return tuple(packets[end][name] for end in ENDS)


def conversions(part, word, mode, sample, draw):
    codes = sensor.convert(part, SWEEP, word, mode, seed=[NOISE_SEED, sample, draw])
    return codes, sensor.read_temperature(codes, mode)


def write_sweep(path, part, mode, codes, read):
    columns = np.column_stack([SWEEP, sensor.mu(part, SWEEP, READ_WORD, mode), codes, read])
    np.savetxt(path, columns, fmt=["%.2f", "%.6f", "%d", "%.4f"], header="temperature mu_untrimmed code read")


def ratio_figures(part, word, sample):
    """The ratio balance with the word found in the classic mode, or word 16 for a rejected part."""
    codes, read = conversions(part, word, RATIO, sample, RATIO_DRAW)
    error, worst_at = measure.largest_error(SWEEP, read)
    mu_ends = [float(sensor.mu(part, temperature, word, RATIO)) for temperature in ENDS.values()]
    return {"codes": codes, "read": read, "trim_error": error, "worst_at": worst_at,
            "resolution": measure.resolution(SWEEP, read), "mu": dict(zip(ENDS, mu_ends)),
            "counts_per_c": sensor.DECISIONS * (mu_ends[1] - mu_ends[0]) / (sensor.HOT - sensor.COLD)}


def emit_packets(packets, prefix):
    """The converter deck's figures of one balance at both ends, under the balance's prefix."""
    for end in ENDS:
        emit(f"{prefix}packet_error_up_mv_{end}", packets[end]["error_up"] * 1e3)
        emit(f"{prefix}packet_error_down_mv_{end}", packets[end]["error_down"] * 1e3)
        emit(f"{prefix}packet_spread_up_mv_{end}", packets[end]["spread_up"] * 1e3)
        emit(f"{prefix}packet_spread_down_mv_{end}", packets[end]["spread_down"] * 1e3)
        emit(f"{prefix}packet_mu_error_counts_{end}", packets[end]["mu_error_counts"])
        emit(f"{prefix}first_bit_{end}", packets[end]["first_bit"])
        emit(f"{prefix}wrong_decisions_{end}", packets[end]["wrong_decisions"])
        emit(f"{prefix}packets_left_out_{end}", packets[end]["packets_left_out"])
        emit(f"{prefix}packet_leak_ppm_{end}", packets[end]["leak"] * 1e6)


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        settings = environment()
        folder = Path(settings["dir"])
        part, packets = block_values(settings, folder)
        sensor.save(part, folder / "model_parameters.json")

        untrimmed_codes, untrimmed_read = conversions(part, READ_WORD, CLASSIC, settings["sample"], UNTRIMMED_DRAW)
        untrimmed, _ = measure.largest_error(SWEEP, untrimmed_read)
        reading = int(sensor.convert(part, TRIM_TEMPERATURE, READ_WORD, CLASSIC,
                                     seed=[NOISE_SEED, settings["sample"], READING_DRAW])[0])
        try:
            word = pick_word(reading, CLASSIC)
        except TrimReadingError as error:
            print(f"model: part rejected at trim: {error}", file=sys.stderr)
            word = None
        if word is None:
            trim_error, worst_at, resolution = untrimmed, float("nan"), float("nan")
            write_sweep(folder / "model_sweep.txt", part, CLASSIC, untrimmed_codes, untrimmed_read)
        else:
            codes, read = conversions(part, word, CLASSIC, settings["sample"], TRIMMED_DRAW)
            trim_error, worst_at = measure.largest_error(SWEEP, read)
            resolution = measure.resolution(SWEEP, read)
            write_sweep(folder / "model_sweep.txt", part, CLASSIC, codes, read)

        ratio = ratio_figures(part, READ_WORD if word is None else word, settings["sample"])
        write_sweep(folder / "model_sweep_ratio.txt", part, RATIO, ratio["codes"], ratio["read"])
    except (MeasureError, ValueError, FileNotFoundError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime) + own.ru_utime + own.ru_stime

    emit("trim_error_c", trim_error)
    if word is None:
        emit("rejected", 1)
    else:
        emit("rejected", 0)
        emit("trim_word", word)
        emit("worst_at_c", worst_at)
        emit("resolution_c", resolution)
    emit("reading_65", reading)
    emit("untrimmed_error_c", untrimmed)
    emit_packets(packets[CLASSIC], "")
    for index, end in enumerate(ENDS):
        temperature = ENDS[end]
        emit(f"gain_{end}", part.gain[index])
        emit(f"leak_ppm_{end}", (1 - float(sensor.pole(part, temperature))) * 1e6)
        emit(f"vn_high_uv_{end}", part.noise_high[index] * 1e6)
        emit(f"vn_low_uv_{end}", part.noise_low[index] * 1e6)
        emit(f"sample_noise_estimate_uv_{end}", float(sensor.sample_noise(part, temperature, CLASSIC)) * 1e6)

    # ratio mode, with the classic trim word
    emit("ratio_trim_error_c", ratio["trim_error"])
    if word is not None:
        emit("ratio_worst_at_c", ratio["worst_at"])
        emit("ratio_resolution_c", ratio["resolution"])
    for end in ENDS:
        emit(f"ratio_mu_{end}", ratio["mu"][end])
    emit("ratio_counts_per_c", ratio["counts_per_c"])
    emit_packets(packets[RATIO], "ratio_")
    for end in ENDS:
        emit(f"ratio_sample_noise_estimate_uv_{end}", float(sensor.sample_noise(part, ENDS[end], RATIO)) * 1e6)
    emit("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
