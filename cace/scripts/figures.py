import os
import re
import subprocess

NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# A failed measure voids a run unless its bench may fail it, as in signoff. An analysis that
# stops part way still leaves vectors that a measure reads, so its figures are printed all the
# same, and such a run is void too. puctra::void_line holds the ngspice path to the same rule.
MEASURE = re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE)
VOID = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


def may_fail(templates, bench):
    path = os.path.join(templates, "may_fail.txt")
    with open(path) as text:
        for line in text:
            words = line.split()
            if words and not words[0].startswith("#") and words[0] == bench:
                return [word.lower() for word in words[1:]]
    raise ValueError(f"{path} has no line for {bench}")


def printed(text, origin):
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise ValueError(f"{origin} holds '{line.strip()}', which does not parse")
        figures.setdefault(name.lower(), []).append(float(value))
    return figures


# CACE calls this after each run. Output printed here would loop through CACE's own logger,
# so a bad run raises instead, and CACE marks the parameter as an error.
def postprocess(results, conditions):
    folder = conditions["simpath"]
    log = os.path.join(folder, "ngspice_stdout.out")
    with open(log) as text:
        output = text.read()
    messages = os.path.join(folder, "ngspice_stderr.out")
    if os.path.exists(messages):
        with open(messages) as text:
            output += "\n" + text.read()
    # A template that does not name its folder, as the probe's, has no list, so no measure may fail.
    measures = []
    if "templates" in conditions:
        measures = may_fail(conditions["templates"], conditions["filename"])
    for line in output.splitlines():
        measure = MEASURE.match(line)
        if measure and measure.group(1).lower() in measures:
            continue
        if VOID.search(line):
            raise RuntimeError(f"ngspice in {folder}: {line.strip()}")
    figures = printed(output, log)

    # The ringdown bench leaves its waveform, and its decay is fitted by the same command that
    # signoff runs after that bench.
    waveform = os.path.join(folder, "ringdown.txt")
    if os.path.exists(waveform):
        command = [os.path.join(os.environ["CACE_ROOT"], "tool", "puctra"), "ringdown", waveform]
        fitted = subprocess.run(command, capture_output=True, text=True)
        if fitted.returncode != 0:
            raise RuntimeError(f"puctra ringdown failed on {waveform}: {fitted.stderr.strip()}")
        for name, values in printed(fitted.stdout, "puctra ringdown").items():
            figures.setdefault(name, []).extend(values)
    return figures
