"""Drift bench: a band chosen at one end of the temperature range must hold 500 MHz at the other."""


from teamclock import oscillator
from teamclock.ngspice import Context, command, cpu_minutes, figure

COLD, HOT = -40.0, 125.0


def chosen_band(context):
    """The band whose frequency at mid-window lies nearest 500 MHz, checked against its neighbours."""
    band, middle, estimate = oscillator.middle_band(context)

    # middle_band has already simulated band 7 at mid-window
    frequencies = {7: estimate} if band == 7 else {}
    for candidate in (band - 1, band, band + 1):
        if 0 <= candidate <= 15 and candidate not in frequencies:
            frequencies[candidate] = oscillator.frequency(context, candidate, middle)
    return min(frequencies, key=lambda k: abs(frequencies[k] - oscillator.TARGET_HZ))


def margin(context, chosen_at, held_at):
    """How far 500 MHz lies inside the chosen band's range at held_at, in percent of 500 MHz."""
    context.temperature = chosen_at
    band = chosen_band(context)
    context.temperature = held_at
    low, high = (oscillator.frequency(context, band, vctrl) for vctrl in oscillator.WINDOW)
    target = oscillator.TARGET_HZ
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
