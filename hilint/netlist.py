def logical_lines(text, error, where):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise error(f"{where}: continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text, error, where):
    """Every .subckt of a SPICE or CDL netlist as name -> (ports, [(element, nets, model)]),
    names in lower case. An element line is its name, its nets, then its model, subcircuit or
    value, then key=value parameters; a line that cannot be read raises error."""
    found, current = {}, None
    for line in logical_lines(text, error, where):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise error(f"{where}: .subckt without a name: {line!r}")
            if current is not None:
                raise error(f"{where}: .subckt {words[1]} inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise error(f"{where}: .ends outside a subcircuit: {line!r}")
            current = None
        elif words[0].startswith("."):
            continue
        elif current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise error(f"{where}: cannot read {line!r}")
            found[current][1].append((words[0], positional[:-1], positional[-1]))
    if current is not None:
        raise error(f"{where}: .subckt {current} has no .ends")
    return found
