# -----------------------------------------------------------------------------
# netcompare.py    Device-graph comparison of two transistor netlists
# -----------------------------------------------------------------------------

from .switchlevel import SwitchLevelError

SIZE_DIGITS = 9      # widths and lengths agree to 1 nm in metres


class CompareError(SwitchLevelError):
    pass


def _size(transistor):
    values = []
    for name in ("w", "l", "m"):
        value = transistor.parameter(name)
        values.append(round(value, SIZE_DIGITS) if value is not None else (1.0 if name == "m" else None))
    return tuple(values)


def _label(transistor):
    return (transistor.kind, _size(transistor))


def differences(first, second):
    """Reasons why two circuits are not the same device graph, empty when they are.

    Pins pair by name, inner nets may carry any name, and drain and source may swap. Devices are
    matched one to one: parallel devices are not merged, because a generated network and a drawn
    schematic should agree device for device.
    """
    pins_first = [pin.lower() for pin in first.pins]
    pins_second = [pin.lower() for pin in second.pins]
    if sorted(pins_first) != sorted(pins_second):
        return [f"pins differ: {' '.join(first.pins)} against {' '.join(second.pins)}"]
    labels_first = sorted(map(_label, first.transistors))
    labels_second = sorted(map(_label, second.transistors))
    if labels_first != labels_second:
        return [f"device kinds or sizes differ: {len(first.transistors)} against {len(second.transistors)} "
                f"devices, {_summary(labels_first)} against {_summary(labels_second)}"]

    fixed = set(pins_first)
    forward = {pin: pin for pin in fixed}
    backward = dict(forward)
    devices = sorted(first.transistors, key=lambda item: (item.gate not in fixed, _label(item), item.name))
    candidates = [[other for other in second.transistors if _label(other) == _label(device)] for device in devices]
    used = set()

    def bind(net, other, undo):
        if net in forward:
            return forward[net] == other
        if other in backward:
            return False
        forward[net], backward[other] = other, net
        undo.append(net)
        return True

    def release(undo):
        for net in undo:
            del backward[forward.pop(net)]

    def search(index):
        if index == len(devices):
            return True
        device = devices[index]
        for other in candidates[index]:
            if other.name in used:
                continue
            for drain, source in ((other.drain, other.source), (other.source, other.drain)):
                undo = []
                if (bind(device.gate, other.gate, undo) and bind(device.bulk, other.bulk, undo)
                        and bind(device.drain, drain, undo) and bind(device.source, source, undo)):
                    used.add(other.name)
                    if search(index + 1):
                        return True
                    used.discard(other.name)
                release(undo)
        return False

    if not search(0):
        return ["no mapping of inner nets makes the device graphs equal"]
    return []


def _summary(labels):
    counts = {}
    for kind, (width, length, multiplier) in labels:
        key = f"{kind} w={width * 1e6:.3f}u l={length * 1e6:.3f}u" if width and length else f"{kind} unsized"
        counts[key] = counts.get(key, 0) + 1
    return ", ".join(f"{count} x {key}" for key, count in sorted(counts.items()))
