# GDSII record walking for the damage scripts of deliberate test bugs; plain Python, no kit tools.
import struct

BOUNDARY, LAYER, DATATYPE, XY, ENDEL = 0x08, 0x0D, 0x0E, 0x10, 0x11


def records(data):
    """Every record as [type, payload], in file order."""
    out, at = [], 0
    while at < len(data):
        length, kind = struct.unpack(">HB", data[at:at + 3])
        if length < 4:
            raise SystemExit(f"record at byte {at} is {length} bytes long")
        out.append([kind, data[at + 4:at + length], data[at + 3]])
        at += length
        if kind == 0x04:  # ENDLIB
            break
    return out


def join(items):
    return b"".join(struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload for kind, payload, datatype in items)


def boundaries(items, layer, datatype):
    """Index of the XY record of each boundary on a layer and datatype."""
    found, current = [], None
    for index, (kind, payload, _) in enumerate(items):
        if kind == BOUNDARY:
            current = {}
        elif current is not None and kind == LAYER:
            current["layer"] = struct.unpack(">h", payload)[0]
        elif current is not None and kind == DATATYPE:
            current["datatype"] = struct.unpack(">h", payload)[0]
        elif current is not None and kind == XY:
            current["xy"] = index
        elif kind == ENDEL and current is not None:
            if current.get("layer") == layer and current.get("datatype") == datatype:
                found.append(current["xy"])
            current = None
    if not found:
        raise SystemExit(f"no boundary on {layer}/{datatype}")
    return found


def points(payload):
    values = struct.unpack(f">{len(payload) // 4}i", payload)
    return [list(values[i:i + 2]) for i in range(0, len(values), 2)]


def payload_of(corners):
    return struct.pack(f">{2 * len(corners)}i", *[value for corner in corners for value in corner])


def edit(path, change):
    with open(path, "rb") as stream:
        items = records(stream.read())
    change(items)
    with open(path, "wb") as stream:
        stream.write(join(items))
