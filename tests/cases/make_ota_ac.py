"""Writes the synthetic OTA responses of tests/cases (ngspice wrdata layout, real and imaginary part)."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
GAIN = 25000            # 87.96 dB
POLE = 1.6              # Hz


def response(start=1e-3, stop=100e6, points=20):
    count = round(points * math.log10(stop / start)) + 1
    for k in range(count):
        freq = start * 10 ** (k / points)
        yield freq, GAIN / complex(1, freq / POLE)


def write(name, rows, garble_at=None):
    with open(HERE / name, "w") as handle:
        for k, (freq, gain) in enumerate(rows):
            real = f"{gain.real:.8e}" if k != garble_at else "1.5e+0#"
            handle.write(f" {freq:.8e}  {real}  {freq:.8e}  {gain.imag:.8e} \n")


def main():
    write("ota_ac.txt", response())
    write("ota_ac_truncated.txt", response(stop=1e6))
    write("ota_ac_garbled.txt", response(), garble_at=120)


if __name__ == "__main__":
    main()
