def last_point(path):
    """Node voltages of the last point of an ngspice ascii raw file, as a dict keyed by node name.

    Only v(...) vectors are kept. Internal device nodes (names with '#') and branch currents are dropped.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise ValueError(f"{path}: no raw file ({error.strerror})") from None
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise ValueError(f"{path}: no Values section")
    fields = {}
    lines = head.splitlines()
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: not a real ascii raw file")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:")
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header without variable or point count") from None
    names = []
    for index, line in enumerate(lines[start + 1:start + 1 + count]):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise ValueError(f"{path}: unreadable variable line {line!r}")
        names.append(parts[1])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed for {count}")

    tokens = body.split()
    if points < 1 or len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    last = tokens[-count - 1:]
    if last[0] != str(points - 1):
        raise ValueError(f"{path}: last point numbered {last[0]}, not {points - 1}")
    try:
        values = [float(token) for token in last[1:]]
    except ValueError:
        raise ValueError(f"{path}: unreadable value in the last point") from None
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def nodesets(voltages, keep):
    """.nodeset lines for the nodes for which keep(name) is true, in name order."""
    return [f".nodeset v({name})={voltages[name]:.6g}" for name in sorted(voltages) if keep(name)]
