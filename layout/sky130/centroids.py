import re
import sys

TOLERANCE_UM = 0.0005


class Refused(Exception):
    pass


# A text file of lines "NAME X1 Y1 X2 Y2" in um may stand for the GDS, so
# the judgement can be tried on made-up units.
def units_from_text(path):
    units = []
    with open(path, encoding="ascii", errors="strict") as handle:
        try:
            lines = handle.readlines()
        except UnicodeDecodeError:
            raise Refused(f"{path}: not a text list of units")
        for number, line in enumerate(lines, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 5:
                raise Refused(f"{path}:{number}: not NAME X1 Y1 X2 Y2: {line.strip()}")
            try:
                box = [float(word) for word in words[1:]]
            except ValueError:
                raise Refused(f"{path}:{number}: not NAME X1 Y1 X2 Y2: {line.strip()}")
            units.append((words[0], *box))
    return units


# Magic writes each instance's name as GDS property 61. The units of a
# device are the top cell's instances named DEVICE_N.
def units_from_gds(path):
    try:
        import klayout.db as db
    except ImportError:
        raise Refused("KLayout's Python module klayout.db cannot be imported")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refused(f"{path}: cannot be read as GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Refused(f"{path}: {len(tops)} top cells, not one")
    scale = layout.dbu
    units = []
    for instance in tops[0].each_inst():
        name = None
        if instance.prop_id:
            for key, value in layout.properties(instance.prop_id):
                if key == 61:
                    name = str(value)
        if name is None:
            continue
        box = instance.bbox()
        units.append((name, box.left * scale, box.bottom * scale, box.right * scale, box.top * scale))
    return units


# The pitch is the least distance between the centres of two units of the
# group, and every device's centroid must lie within it of every other's.
def judge(units, devices):
    centres = {}
    for device in devices:
        pattern = re.compile(re.escape(device) + r"_\d+$")
        centres[device] = [((x1 + x2) / 2, (y1 + y2) / 2)
                           for name, x1, y1, x2, y2 in units if pattern.match(name)]
        if not centres[device]:
            raise Refused(f"device {device} has no unit named {device}_N")
    every = [centre for device in devices for centre in centres[device]]
    if len(every) < 2:
        raise Refused(f"group {','.join(devices)} has one unit, so no pitch")
    pitch = min(((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5
                for index, a in enumerate(every) for b in every[index + 1:])
    if pitch <= 0:
        raise Refused(f"group {','.join(devices)} has two units at one place")
    centroids = {}
    for device in devices:
        points = centres[device]
        centroids[device] = (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
    apart = max(((centroids[a][0] - centroids[b][0]) ** 2 + (centroids[a][1] - centroids[b][1]) ** 2) ** 0.5
                for index, a in enumerate(devices) for b in devices[index + 1:])
    return centroids, apart, pitch, apart <= pitch + TOLERANCE_UM


def main(arguments):
    if len(arguments) < 2:
        print("usage: centroids.py GDS_OR_UNITS GROUP [GROUP ...]")
        return 2
    path = arguments[0]
    failed = False
    try:
        if path.endswith(".gds"):
            units = units_from_gds(path)
        else:
            units = units_from_text(path)
        for group in arguments[1:]:
            devices = [device for device in group.split(",") if device]
            if len(devices) < 2:
                raise Refused(f"group '{group}' names fewer than two devices")
            centroids, apart, pitch, good = judge(units, devices)
            where = " ".join(f"{device} ({x:.3f}, {y:.3f})" for device, (x, y) in centroids.items())
            print(f"{group}: {where}, apart {apart:.3f} um, pitch {pitch:.3f} um: {'pass' if good else 'FAIL'}")
            failed = failed or not good
    except (OSError, Refused) as error:
        print(f"centroids: {error}")
        return 1
    print("centroids:", "FAIL" if failed else "PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
