def last_point(path):
    """Node voltages of the last point of an ngspice ascii raw file, as a dict keyed by node name.

    Only v(...) vectors are kept. Internal device nodes (names with '#') and branch currents are dropped.
    """
    names, values = point_values(path, -1)
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def point_values(path, point):
    """Names of an ngspice ascii raw file's vectors and their values at one point (-1 for the last)."""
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
    number = point % points
    row = tokens[number * (count + 1):(number + 1) * (count + 1)]
    if row[0] != str(number):
        raise ValueError(f"{path}: point {number} numbered {row[0]}")
    try:
        values = [float(token) for token in row[1:]]
    except ValueError:
        raise ValueError(f"{path}: unreadable value in point {number}") from None
    return names, values


def node_cards(card, voltages, keep):
    """.nodeset or .ic lines for the nodes for which keep(name) is true, in name order; another card fails."""
    if card not in (".nodeset", ".ic"):
        raise ValueError(f"{card}: not a node card")
    return [f"{card} v({name})={voltages[name]:.6g}" for name in sorted(voltages) if keep(name)]


def largest_difference(reference, measured):
    """The node of measured farthest from its value in reference, and that distance.

    An empty measured set, or a node that reference lacks, fails.
    """
    if not measured:
        raise ValueError("no node to compare")
    missing = [name for name in measured if name not in reference]
    if missing:
        raise ValueError(f"nodes missing from the reference: {', '.join(sorted(missing))}")
    name = max(sorted(measured), key=lambda node: abs(measured[node] - reference[node]))
    return name, abs(measured[name] - reference[name])
