#!/usr/bin/env python3
# Balun tuning search

"""Search the tuning of the bench balun.

Each of three transformers (k = 0.8, Q = 10 at 2.0 GHz) has a series capacitor
on its primary and on its secondary, and the secondaries are in series into
25 ohm. A candidate must present 27 to 34 ohm with a small inductive part to
each bridge when all ways drive, at least 35 ohm at the third harmonic, and a
level transfer that moves less than 1% when a way's active resistance is 2 ohm
above its parked one. The most efficient candidate is printed first.
"""

import numpy as np

COUPLING = 0.8
LOAD_OHM = 25.0
FREQUENCY = 2.0e9
INDUCTOR_Q = 10.0
CAPACITOR_Q = 50.0
BRIDGE_OHM = 4.5
OMEGA = 2 * np.pi * FREQUENCY


def capacitor(capacitance, frequency):
    if capacitance is None:
        return 0.0
    return 1 / (2j * np.pi * frequency * capacitance) + 1 / (OMEGA * capacitance * CAPACITOR_Q)


def solve(primary, ratio, c_primary, c_secondary, frequency, active, active_ohm=BRIDGE_OHM, parked_ohm=BRIDGE_OHM):
    """Load amplitude, load power, input power and way 0 input impedance for 1 V on each active way."""
    omega = 2 * np.pi * frequency
    secondary = ratio ** 2 * primary
    mutual = COUPLING * np.sqrt(primary * secondary)
    matrix = np.zeros((4, 4), complex)
    drive = np.zeros(4, complex)
    for way in range(3):
        bridge = active_ohm if active[way] else parked_ohm
        matrix[way, way] = (OMEGA * primary / INDUCTOR_Q + 1j * omega * primary + bridge
                            + capacitor(c_primary, frequency))
        matrix[way, 3] = 1j * omega * mutual
        matrix[3, way] = 1j * omega * mutual
        drive[way] = active[way]
    matrix[3, 3] = 3 * (OMEGA * secondary / INDUCTOR_Q + 1j * omega * secondary
                        + capacitor(c_secondary, frequency)) + LOAD_OHM
    currents = np.linalg.solve(matrix, drive)
    load_power = 0.5 * abs(currents[3]) ** 2 * LOAD_OHM
    input_power = sum(0.5 * np.real(drive[way] * np.conj(currents[way])) for way in range(3))
    impedance = 1 / currents[0] if active[0] else None
    return abs(currents[3] * LOAD_OHM), load_power, input_power, impedance


def main():
    found = []
    for primary in np.linspace(1.5e-9, 5e-9, 15):
        for ratio in np.linspace(0.35, 0.9, 12):
            for primary_share in (0, 0.2, 0.4, 0.6, 0.8):
                for secondary_share in np.linspace(0, 1.2, 13):
                    secondary = ratio ** 2 * primary
                    c_primary = 1 / (OMEGA ** 2 * primary * primary_share) if primary_share else None
                    c_secondary = 1 / (OMEGA ** 2 * secondary * secondary_share) if secondary_share else None
                    args = (primary, ratio, c_primary, c_secondary)
                    _, load_power, input_power, impedance = solve(*args, FREQUENCY, [1, 1, 1])
                    if not (27 < impedance.real < 34 and -1 < impedance.imag < 6):
                        continue
                    third = abs(solve(*args, 3 * FREQUENCY, [1, 1, 1])[3])
                    single = solve(*args, FREQUENCY, [1, 0, 0], active_ohm=BRIDGE_OHM + 2)[0]
                    full = solve(*args, FREQUENCY, [1, 1, 1], active_ohm=BRIDGE_OHM + 2)[0]
                    bow = 3 * single / full - 1
                    if third < 35 or abs(bow) > 0.01:
                        continue
                    found.append((load_power / input_power, primary, ratio, primary_share, secondary_share,
                                  impedance, third, bow))
    found.sort(key=lambda row: -row[0])
    for efficiency, primary, ratio, primary_share, secondary_share, impedance, third, bow in found[:8]:
        print(f"efficiency {efficiency:.3f}  L1 {primary * 1e9:.2f} nH  n {ratio:.2f}  "
              f"primary C cancels {primary_share:.0%}  secondary C cancels {secondary_share:.0%}  "
              f"Z {impedance.real:.1f}{impedance.imag:+.1f}j ohm  |Z(6 GHz)| {third:.0f} ohm  bow {bow:+.3f}")


if __name__ == "__main__":
    main()
