"""Static model of the video channel: transfer from taps and capacitors, INL, DNL and hold droop."""

import numpy as np

CODES = 1024
MID_CODE = 512
TAPS = 65
FINE_BITS = 4
SEGMENT_CODES = 1 << FINE_BITS

# nominal MDAC in units of Cu
BIT_UNITS = (1.0, 2.0, 4.0, 8.0)
TERMINATION_UNITS = 1.0
FEEDBACK_UNITS = 16.0


def code_fields(code):
    """Row, group and fine fields of CODE as the sequencer loads them."""
    code = np.asarray(code)
    return (code >> 4) & 7, (code >> 7) & 7, code & (SEGMENT_CODES - 1)


def low_tap(code):
    """String tap that the VL matrix puts on VL; VH gets the next one up.

    The VL matrix joins tap 8g + j to its group bus through row j and the bus to VL through group
    g, so the pair is taps 8 grp + row and 8 grp + row + 1, which is code[9:4] and one above.
    """
    row, group, _ = code_fields(code)
    return 8 * group + row


def checked_taps(taps):
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (TAPS,):
        raise ValueError(f"expected {TAPS} tap voltages, got shape {taps.shape}")
    if not np.all(np.isfinite(taps)):
        raise ValueError("a tap voltage is not a number")
    if not np.all(np.diff(taps) > 0):
        raise ValueError("tap voltages must rise from VRB (tap 0) to VRT (tap 64)")
    return taps


def checked_capacitors(bit_caps, termination_cap, feedback_cap):
    bit_caps = np.asarray(bit_caps, dtype=float)
    if bit_caps.shape != (FINE_BITS,):
        raise ValueError(f"expected {FINE_BITS} bit capacitors, got shape {bit_caps.shape}")
    every = np.append(bit_caps, [termination_cap, feedback_cap])
    if not np.all(np.isfinite(every)) or not np.all(every > 0):
        raise ValueError(f"capacitors must be positive numbers, got {every}")
    return bit_caps, float(termination_cap), float(feedback_cap)


def plate_voltages(taps, code):
    """Bottom-plate voltages of the bit branches (one column per fine bit) and of the terminating unit."""
    code = np.asarray(code)
    low = taps[low_tap(code)]
    high = taps[low_tap(code) + 1]
    _, _, fine = code_fields(code)
    bits = (fine[..., None] >> np.arange(FINE_BITS)) & 1
    return np.where(bits == 1, high[..., None], low[..., None]), low


def transfer(taps, bit_caps, termination_cap, feedback_cap, vcom):
    """Output voltage at every code, from the 65 tap voltages and the MDAC's capacitors.

    The reset leaves X and OUT at VCOM with every plate on tap 32 (mid-scale). After it the loop
    holds X at VCOM and the charge on X is conserved:

        sum_i C_i (V_i(code) - V_i(512)) + Cfb (VOUT - VCOM) = 0

    With ideal taps and Cdac = Cfb this is VCOM + (512 - code)(VRT - VRB)/1024.
    """
    taps = checked_taps(taps)
    bit_caps, termination_cap, feedback_cap = checked_capacitors(bit_caps, termination_cap, feedback_cap)
    codes = np.arange(CODES)

    bit_plates, term_plate = plate_voltages(taps, codes)
    reset_bits, reset_term = plate_voltages(taps, np.array([MID_CODE]))
    charge = (bit_plates - reset_bits) @ bit_caps + termination_cap * (term_plate - reset_term)
    return vcom - charge / feedback_cap


def linearity(outputs):
    """INL and DNL in LSB against the endpoint line, the usual measure for a display source driver.

    The panel's gamma is set at the two ends of the code range, so the straight line through
    codes 0 and 1023 is the reference and one LSB is the span between them over 1023. Both are
    counted in the direction of rising code, although the output falls. DNL of code c is the step
    from c - 1 to c, so code 0 has none (NaN).
    """
    outputs = np.asarray(outputs, dtype=float)
    if outputs.shape != (CODES,) or not np.all(np.isfinite(outputs)):
        raise ValueError(f"expected {CODES} finite outputs, got shape {outputs.shape}")
    level = outputs[0] - outputs
    lsb = level[-1] / (CODES - 1)
    if not lsb > 0:
        raise ValueError("the output must fall from code 0 to code 1023")
    inl = level / lsb - np.arange(CODES)
    dnl = np.concatenate(([np.nan], np.diff(level) / lsb - 1))
    return inl, dnl


def worst(values):
    """Value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"cannot take the worst of {values}")
    return float(values[np.argmax(np.abs(values))])


def hold_droop(leak_x, leak_r, c_fb, c_az, c_dac, hold_time):
    """Output error in volts after hold_time from the leakage currents into X and R.

    Charge leaking onto X moves the output by Q/Cfb. A drift on R moves the loop's balance point
    for X by the same amount, and the output follows by the noise gain (Cdac + Cfb)/Cfb.
    Currents are positive into the node.
    """
    if min(c_fb, c_az, c_dac) <= 0 or hold_time < 0:
        raise ValueError("capacitances must be positive and the hold time not negative")
    from_x = -leak_x * hold_time / c_fb
    from_r = (leak_r * hold_time / c_az) * (c_dac + c_fb) / c_fb
    return from_x + from_r
