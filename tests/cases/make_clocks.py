"""Writes the synthetic clock waveforms of tests/cases (ngspice wrdata layout)."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
HIGH = 1.2
EDGE = 2e-9


def trapezoid(rising, duty, period, stop, high=HIGH, ripple=0.0):
    """Corner points of a clock whose rising edges start at the given times."""
    points = []
    for k, start in enumerate(rising):
        if start + period > stop:
            break
        wobble = ripple * math.sin(2 * math.pi * k / 7.3)
        top = high + wobble
        bottom = 0.0 - wobble
        fall = start + duty * period
        points += [(start, bottom), (start + EDGE, top), (fall, top), (fall + EDGE, bottom)]
    return points


def pulses(rising, width, stop, runts=()):
    """Corner points of full pulses and of runts that peak at 0.55 VDD, held low up to stop."""
    starts = sorted([(time, HIGH) for time in rising] + [(time, 0.55 * HIGH) for time in runts])
    points = [(0.0, 0.0)]
    for start, top in starts:
        points += [(start, 0.0), (start + EDGE, top), (start + width, top), (start + width + EDGE, 0.0)]
    return points + [(stop, 0.0)]


def write(name, points, garble_at=None):
    with open(HERE / name, "w") as handle:
        for k, (time, value) in enumerate(points):
            if k == garble_at:
                handle.write(f" {time:.12e}  1.2e-0#\n")
                continue
            handle.write(f" {time:.12e}  {value:.6e}\n")


def uniform(period, first, stop):
    count = int((stop - first) / period) + 1
    return [first + k * period for k in range(count)]


def main():
    stop = 60e-6

    # known answers at two frequencies; duty 30 % catches a falling-edge slip
    write("clock_4mhz.txt", trapezoid(uniform(250e-9, 37e-9, stop), 0.3, 250e-9, stop))
    write("clock_3m2hz.txt", trapezoid(uniform(312.5e-9, 101e-9, stop), 0.6, 312.5e-9, stop))

    # 0.2 % frequency modulation at 1 MHz and 60 mV level ripple around 4 MHz
    rising = []
    time = 11e-9
    while time < stop:
        rising.append(time)
        period = 250e-9 * (1 + 0.002 * math.sin(2 * math.pi * 1e6 * time))
        time += period
    write("clock_ripple.txt", trapezoid(rising, 0.5, 255e-9, stop, ripple=0.06))

    # settling from 3.9 MHz with a 15 us time constant
    rising, time = [], 20e-9
    while time < stop:
        rising.append(time)
        freq = 4e6 - 0.1e6 * math.exp(-time / 15e-6)
        time += 1 / freq
    write("clock_unsettled.txt", trapezoid(rising, 0.5, 260e-9, stop))

    # cut short at 45 us, and one unreadable line
    write("clock_truncated.txt", trapezoid(uniform(250e-9, 37e-9, stop), 0.5, 250e-9, 45e-6))
    write("clock_garbled.txt", trapezoid(uniform(250e-9, 37e-9, stop), 0.5, 250e-9, stop),
          garble_at=500)

    # 5 us runs at 4 MHz: stopped 0.55 us before the end, and every eighth pulse left out
    edges = uniform(250e-9, 37e-9, 5e-6)
    write("clock_stopped.txt", pulses([time for time in edges if time < 4.45e-6], 75e-9, 5e-6))
    write("clock_missing.txt", pulses([time for k, time in enumerate(edges) if k % 8 != 5], 75e-9, 5e-6))

    # 20 us at 4 MHz with a runt in the low phase of every sixteenth cycle
    edges = uniform(250e-9, 37e-9, 20e-6)
    write("clock_runt.txt", pulses(edges, 75e-9, 20e-6, runts=[time + 140e-9 for time in edges[7::16]]))


if __name__ == "__main__":
    main()
