"""Decode of the phase capture."""

BANKS = 4
SECTORS_PER_CYCLE = 6
STEPS = SECTORS_PER_CYCLE * BANKS
PHASES = (1, 3, 5)
OUTPUTS = tuple(f"b{bank}_p{phase}" for bank in range(BANKS) for phase in PHASES) + ("tr", "tf", "parity")

# Step of bank 0 at which toggle_r changes, and the least captured value in cycles
# The toggles and the parity latch fix the whole cycles only within a quarter cycle of these
# settings at every corner and CCO frequency, so both come from the capture bench.
TOGGLE_STEP = 9
LEAST = -0.75

# Sector of the cycle for each latched level of ph1, ph3 and ph5
SECTOR = {(0, 0, 1): 0, (1, 0, 1): 1, (1, 0, 0): 2, (1, 1, 0): 3, (0, 1, 0): 4, (0, 1, 1): 5}


class CaptureError(ValueError):
    """Capture bits that no phase of the CCO can give."""


def bank_sector(bits, bank):
    levels = tuple(int(bits[f"b{bank}_p{phase}"]) for phase in PHASES)
    if levels not in SECTOR:
        raise CaptureError(f"bank {bank} holds {levels} for ph1, ph3, ph5, which is no sector")
    return SECTOR[levels]


def fine_step(bits):
    """Step of bank 0's sample within the cycle, 0 to STEPS - 1."""
    first = bank_sector(bits, 0)
    passed = 0
    for bank in range(1, BANKS):
        ahead = (bank_sector(bits, bank) - first) % SECTORS_PER_CYCLE
        if ahead > 1:
            raise CaptureError(f"bank {bank} is {ahead} sectors ahead of bank 0, more than one")
        passed += ahead
    return BANKS * first + passed


def decode(bits, toggle_step=TOGGLE_STEP, least=LEAST):
    """Fine step and captured theta(E) - theta(t) in cycles of one direction change.

    bits maps each name of OUTPUTS to 0 or 1. The captured value is theta(E) - theta(t) less
    a constant offset (bank 0's sampling delay and the toggles' phase against the counter clock),
    and lies in [least, least + 2).
    """
    missing = [name for name in OUTPUTS if name not in bits]
    if missing:
        raise CaptureError(f"missing capture bits: {', '.join(missing)}")
    for name in OUTPUTS:
        if int(bits[name]) not in (0, 1):
            raise CaptureError(f"{name} is {bits[name]!r}, not a bit")
    step = fine_step(bits)

    # Read the toggle that was not changing at bank 0's sample
    since = (step - toggle_step) % STEPS
    if STEPS // 4 <= since < 3 * STEPS // 4:
        last_rise = int(bits["tr"])
    elif since < STEPS // 4:
        last_rise = 1 - int(bits["tf"])
    else:
        last_rise = int(bits["tf"])

    # Whole cycles from bank 0's last rising edge to the catching edge, from their parities
    # The parity latch holds toggle_f just after the catching edge, which is toggle_r one edge before it.
    catching = 1 - int(bits["parity"])
    odd = catching ^ last_rise
    fraction = since / STEPS
    whole = int(-(-(least + fraction) // 1))
    if whole % 2 != odd:
        whole += 1
    return step, whole - fraction
