"""Drift bench: a band chosen at one end of the temperature range must hold 500 MHz at the other."""


from teamclock import oscillator
from teamclock.ngspice import Context, command, cpu_minutes, figure

COLD, HOT = -40.0, 125.0


def chosen_band(context):
    """The band whose frequency at mid-window lies nearest 500 MHz, checked against a neighbour.

    Frequency rises with the band, so only the neighbour on the target's side can lie nearer.
    """
    target = oscillator.TARGET_HZ
    band, middle, reference, estimate = oscillator.middle_band(context)
    frequencies = {oscillator.PROBE_BAND: reference}
    if band not in frequencies:
        frequencies[band] = oscillator.frequency(context, band, middle, estimate)
    neighbour = band + 1 if frequencies[band] < target else band - 1
    if 0 <= neighbour <= 15 and neighbour not in frequencies:
        frequencies[neighbour] = oscillator.frequency(context, neighbour, middle, frequencies[band])
    return min(frequencies, key=lambda k: abs(frequencies[k] - target))


def margin(context, chosen_at, held_at):
    """How far 500 MHz lies inside the chosen band's range at held_at, in percent of 500 MHz."""
    context.temperature = chosen_at
    band = chosen_band(context)
    context.temperature = held_at
    target = oscillator.TARGET_HZ
    points = [(vctrl, share * target) for vctrl, share in zip(oscillator.WINDOW, (0.85, 1.15))]
    low, high = oscillator.frequencies(context, band, points)
    return band, low, high, 100 * min(high / target - 1, 1 - low / target)


def main():
    context = Context.from_environment()
    cold_band, hot_low, hot_high, cold_margin = margin(context, COLD, HOT)
    hot_band, cold_low, cold_high, hot_margin = margin(context, HOT, COLD)
    figure("band_chosen_cold", cold_band)
    figure("range_hot_low_mhz", hot_low / 1e6)
    figure("range_hot_high_mhz", hot_high / 1e6)
    figure("band_chosen_hot", hot_band)
    figure("range_cold_low_mhz", cold_low / 1e6)
    figure("range_cold_high_mhz", cold_high / 1e6)
    figure("margin_pct", min(cold_margin, hot_margin))
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "drift")
