"""Split of the standing noise by device."""

import numpy as np

# Devices between the choppers, by block of the amplifier (None for every device of it)
CHOPPED = {
    "xin": None,
    "xsum": ("xmtl", "xmtlc", "xmtr", "xmtrc",
             "xmkt", "xmkd", "xmkdc", "xmkl", "xmklc", "xmkr", "xmkrc",
             "xmbl", "xmbr"),
    "xrrl": ("xga", "xgb"),
}
AMPLIFIER = "xdut"

# Output noise of the whole circuit and the input-referred total, not devices
TOTALS = ("onoise_spectrum", "inoise_spectrum")

# Relative error allowed between the devices' sum and ngspice's total
SUM_TOLERANCE = 1e-3


class DeviceError(ValueError):
    pass


def device_totals(names):
    """Return the output noise vectors that are whole devices, without their generators.

    ngspice names a device's total onoise.DEVICE (MOS) or onoise_DEVICE, and each of
    its generators onoise.DEVICE.GEN or onoise_DEVICE_GEN.
    """
    candidates = [name for name in names
                  if name.lower().startswith(("onoise.", "onoise_")) and name.lower() not in TOTALS]
    lowered = {name.lower() for name in candidates}
    totals = []
    for name in candidates:
        generator = False
        for separator in (".", "_"):
            head, found, tail = name.lower().rpartition(separator)
            if found and tail and head in lowered:
                generator = True
        if not generator:
            totals.append(name)
    return totals


def device_path(name):
    """Hierarchical path of a device vector, as a list of instance names."""
    return name.lower()[len("onoise") + 1:].split(".")


def is_chopped(path):
    """Whether a device sits between the choppers."""
    if AMPLIFIER not in path:
        return False
    inside = path[path.index(AMPLIFIER) + 1:]
    if len(inside) < 2 or inside[0] not in CHOPPED:
        return False
    members = CHOPPED[inside[0]]
    return members is None or inside[1] in members


def check_chopped_found(paths):
    """Raise DeviceError unless every chopped block and named device appears."""
    found = set()
    for path in paths:
        if AMPLIFIER in path:
            inside = path[path.index(AMPLIFIER) + 1:]
            found.add(tuple(inside[:1]))
            found.add(tuple(inside[:2]))
    missing = []
    for block, members in CHOPPED.items():
        if members is None:
            if (block,) not in found:
                missing.append(f"{AMPLIFIER}.{block}")
        else:
            missing += [f"{AMPLIFIER}.{block}.{member}" for member in members if (block, member) not in found]
    if missing:
        raise DeviceError(f"no noise from chopped device {', '.join(missing)}")


def split(vectors):
    """Refer each device's output noise to the input and split it by side.

    vectors maps names to real arrays over frequency: onoise_spectrum and
    inoise_spectrum in V/rtHz and every device's output noise in V/rtHz. Return
    a dict of device name to input-referred density (V^2/Hz), and the set of
    those that are chopped.
    """
    for total in TOTALS:
        if total not in vectors:
            raise DeviceError(f"no {total} vector")
    output = np.asarray(vectors["onoise_spectrum"], dtype=float)
    inputs = np.asarray(vectors["inoise_spectrum"], dtype=float)
    if not (np.all(output > 0) and np.all(inputs > 0)):
        raise DeviceError("total output or input noise is not positive")
    gain = (inputs / output) ** 2

    # Refer each device to the input with the bench's own gain
    names = device_totals(vectors)
    if not names:
        raise DeviceError("no device noise vectors; the summary step of .noise keeps them")
    densities = {}
    for name in names:
        amplitude = np.asarray(vectors[name], dtype=float)
        if amplitude.shape != output.shape or not np.all(np.isfinite(amplitude)) or np.any(amplitude < 0):
            raise DeviceError(f"{name} is not a finite, non-negative spectrum")
        densities[name] = amplitude ** 2 * gain

    # Check that the devices add up to ngspice's own total
    summed = sum(densities.values())
    error = np.max(np.abs(summed / inputs ** 2 - 1))
    if error > SUM_TOLERANCE:
        raise DeviceError(f"devices add up to the input noise only within {100 * error:.3g} %")

    paths = {name: device_path(name) for name in names}
    check_chopped_found(paths.values())
    chopped = {name for name in names if is_chopped(paths[name])}
    if len(chopped) == len(names):
        raise DeviceError("every device is chopped, none is left to add unfolded")
    return densities, chopped
