"""Delays, slews, settled outputs and supply energies of the characteriser's runs."""

from ..spice.measure import MeasureError, charge


def delay(waveform, pin, output, pin_rising, output_rising, vdd, after=0.0):
    """Pin's 50 % crossing to the output's, both the first after a time; with a slow ramp the output may lead."""
    start = waveform.crossing(pin, vdd / 2, pin_rising, after)
    end = waveform.crossing(output, vdd / 2, output_rising, after)
    return end - start


def slew(waveform, output, rising, vdd, after=0.0):
    """20 % to 80 % of the swing, in the output's sense."""
    first, second = (0.2, 0.8) if rising else (0.8, 0.2)
    start = waveform.crossing(output, first * vdd, rising, after)
    end = waveform.crossing(output, second * vdd, rising, start)
    return end - start


def settled(waveform, output, high, vdd, share=0.02):
    value = waveform[output][-1]
    target = vdd if high else 0.0
    if abs(value - target) > share * vdd:
        raise MeasureError(f"{waveform.source}: {output} ends at {value:.4g} V, not within {share:.0%} of {target:.4g} V")


def supply_energy(waveform, supplies, start, end):
    """Energy drawn from the supplies, each given as (current vector, volts)."""
    return sum(volts * charge(waveform, current, start, end) for current, volts in supplies)


def slowest(measured):
    """The side state whose delay is greatest, from (side state, delay) pairs."""
    if not measured:
        raise MeasureError("no side state was measured")
    return max(measured, key=lambda pair: pair[1])
