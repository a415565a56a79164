#!/usr/bin/env python3
# Balun tuning search

"""Search the tuning of the bench balun.

Each of three transformers (k = 0.8, Q = 10 at 2.0 GHz) has a series capacitor
on its primary and on its secondary, and the secondaries are in series into
25 ohm. Each primary reaches its bridge through two package pins, whose bond
wires are in series with the winding; the primary capacitor cancels their whole
reactance as well as its share of the winding's. The pads' capacitance sits
across the bridge, which drives it as a voltage source, so it is left out here. Each bridge is a square wave of +-vpa behind its loop resistance, the
same whether its way is active or parked. The loop resistances are fitted to
the fullscale bench on the schematic, so they include the switching losses.

An output must stay near its rails at every edge. The current at an edge is
the sum of the odd harmonics of the primary current at that instant, positive
when it flows out of the rising output and so against the edge:

- a parked way un-parks while the other two run, and its bridge NMOS lets go
  about UNPARK_LEAD_S before the output moves, so its current is taken that
  much before the edge and must not exceed UNPARK_AGAINST_A;
- an active way, alone, with one or with both others, must see a current that
  helps its edge, but by no more than EDGE_HELP_A, because that current flows
  back through the device that turns on;
- a parked way's current flows through its NMOS pair for the whole park and
  must stay under PARKED_PEAK_A.

The level transfer must move less than BOW_LIMIT per ohm of difference between
a way's active and parked resistance (review finding R6), and full scale must
reach SLOW_POWER_DBM at ss_hot. No candidate meets every term, so the search
ranks those that keep the transfer and the power by their un-park current and
then prints the bench balun against each term.
"""

import numpy as np

COUPLING = 0.8
LOAD_OHM = 25.0
FREQUENCY = 2.0e9
INDUCTOR_Q = 10.0
CAPACITOR_Q = 50.0
OMEGA = 2 * np.pi * FREQUENCY
PIN_HENRY = 0.5e-9
PIN_OHM = 0.1
HARMONICS = range(1, 16, 2)

# loop resistance of a way at tt and ss_hot, fitted to the fullscale bench
BRIDGE_OHM = 5.5
SLOW_BRIDGE_OHM = 8.2
VPA = 1.2
SLOW_VPA = 1.1

UNPARK_LEAD_S = 25e-12
UNPARK_AGAINST_A = 0.005
EDGE_HELP_A = 0.040
PARKED_PEAK_A = 0.043
BOW_LIMIT = 0.015
SLOW_POWER_DBM = 16.7

# bench balun: primary, ratio, primary and secondary series capacitance of each way
BENCH = (3.0e-9, 0.55, 2.261e-12, 11.63e-12)


def primary_capacitance(primary, share):
    """Series capacitance that cancels both pins' reactance and `share` of the primary winding's, at the carrier."""
    return 1 / (OMEGA * (OMEGA * primary * share + 2 * OMEGA * PIN_HENRY))


def capacitor(capacitance, frequency):
    if capacitance is None:
        return 0.0
    return 1 / (2j * np.pi * frequency * capacitance) + 1 / (OMEGA * capacitance * CAPACITOR_Q)


def currents(candidate, frequency, drive, active_ohm=BRIDGE_OHM, parked_ohm=BRIDGE_OHM):
    """Primary currents of the three ways and the load current for the drive phasor of each way."""
    primary, ratio, c_primary, c_secondary = candidate
    omega = 2 * np.pi * frequency
    secondary = ratio ** 2 * primary
    mutual = COUPLING * np.sqrt(primary * secondary)
    matrix = np.zeros((4, 4), complex)
    for way in range(3):
        bridge = active_ohm if drive[way] else parked_ohm
        matrix[way, way] = (OMEGA * primary / INDUCTOR_Q + 1j * omega * primary + bridge
                            + 2 * (PIN_OHM + 1j * omega * PIN_HENRY) + capacitor(c_primary, frequency))
        matrix[way, 3] = 1j * omega * mutual
        matrix[3, way] = 1j * omega * mutual
    matrix[3, 3] = 3 * (OMEGA * secondary / INDUCTOR_Q + 1j * omega * secondary
                        + capacitor(c_secondary, frequency)) + LOAD_OHM
    return np.linalg.solve(matrix, np.array(list(drive) + [0], complex))


def edge_current(candidate, active, way, lead=0.0):
    """Current of `way` a time `lead` before the P edge of the active ways.

    The square wave is the sum of 4 vpa / (pi h) sin(h omega t), so each
    harmonic contributes the imaginary part of its phasor turned back by h omega lead.
    """
    total = 0.0
    for harmonic in HARMONICS:
        drive = [4 * VPA / (np.pi * harmonic) * on for on in active]
        phasor = currents(candidate, harmonic * FREQUENCY, drive)[way]
        total += np.imag(phasor * np.exp(-1j * harmonic * OMEGA * lead))
    return total


def power(candidate, vpa, bridge_ohm):
    """Load power in dBm and drain efficiency at full scale, harmonics counted in the input power."""
    input_power = 0.0
    for harmonic in HARMONICS:
        volts = 4 * vpa / (np.pi * harmonic)
        result = currents(candidate, harmonic * FREQUENCY, [volts] * 3, bridge_ohm, bridge_ohm)
        input_power += sum(0.5 * volts * np.real(result[way]) for way in range(3))
        if harmonic == 1:
            load_power = 0.5 * abs(result[3]) ** 2 * LOAD_OHM
    return 10 * np.log10(load_power / 1e-3), load_power / input_power


def figures(candidate):
    parked = currents(candidate, FREQUENCY, [0] + [4 * VPA / np.pi] * 2)[0]
    single = abs(currents(candidate, FREQUENCY, [1, 0, 0], BRIDGE_OHM + 1, BRIDGE_OHM)[3])
    full = abs(currents(candidate, FREQUENCY, [1, 1, 1], BRIDGE_OHM + 1, BRIDGE_OHM)[3])
    return dict(
        parked=parked,
        unpark=edge_current(candidate, [0, 1, 1], 0, UNPARK_LEAD_S),
        active=[edge_current(candidate, active, 0) for active in ([1, 0, 0], [1, 1, 0], [1, 1, 1])],
        bow=3 * single / full - 1,
        pout=power(candidate, SLOW_VPA, SLOW_BRIDGE_OHM)[0],
        efficiency=power(candidate, VPA, BRIDGE_OHM)[1])


def terms(result):
    """Each term of the rule with whether the candidate meets it."""
    return {
        "un-park edge": result["unpark"] <= UNPARK_AGAINST_A,
        "active edges": all(-EDGE_HELP_A <= current < 0 for current in result["active"]),
        "parked current": abs(result["parked"]) <= PARKED_PEAK_A,
        "transfer": abs(result["bow"]) <= BOW_LIMIT,
        "power": result["pout"] >= SLOW_POWER_DBM,
    }


def describe(candidate, result):
    primary, ratio, c_primary, c_secondary = candidate
    parked = result["parked"]
    active = " ".join(f"{current * 1e3:+.0f}" for current in result["active"])
    return (f"L1 {primary * 1e9:.2f} nH  n {ratio:.3f}  C1 {c_primary * 1e12:.2f} pF  C2 {c_secondary * 1e12:.2f} pF  "
            f"{result['pout']:.2f} dBm at ss_hot  drain efficiency {result['efficiency']:.3f} at tt\n"
            f"    parked way {abs(parked) * 1e3:.0f} mA at {np.degrees(np.angle(parked)):+.0f} deg to the carrier, "
            f"{result['unpark'] * 1e3:+.0f} mA at its un-park edge; active P edge alone, with one, with two: "
            f"{active} mA; transfer {result['bow'] * 100:+.2f}% per ohm")


def main():
    print("searching primaries of 1.75 to 3.5 nH with the pins and 0 to 60% of the winding reactance cancelled")
    found = []
    for primary in np.arange(1.75e-9, 3.51e-9, 0.25e-9):
        for ratio in np.arange(0.4, 0.91, 0.025):
            for primary_share in np.arange(0.0, 0.61, 0.05):
                for secondary_share in np.arange(0.0, 1.01, 0.1):
                    c_primary = primary_capacitance(primary, primary_share)
                    c_secondary = 1 / (OMEGA ** 2 * ratio ** 2 * primary * secondary_share) if secondary_share else None
                    candidate = (primary, ratio, c_primary, c_secondary)
                    result = figures(candidate)
                    met = terms(result)
                    if met["transfer"] and met["power"] and max(result["active"]) < 0:
                        found.append((candidate, result))
    found.sort(key=lambda row: row[1]["unpark"])
    print(f"{len(found)} candidates keep the transfer and the power; the lowest un-park currents:")
    for candidate, result in found[:6]:
        print(describe(candidate, result))
    print("bench balun:")
    result = figures(BENCH)
    print(describe(BENCH, result))
    for term, met in terms(result).items():
        print(f"    {term}: {'met' if met else 'missed'}")


if __name__ == "__main__":
    main()
