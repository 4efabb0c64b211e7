import json
import os
import sys


def fail(code, message):
    print(message, file=sys.stderr)
    sys.exit(code)


# CACE swaps sys.stdout around each user script and restores it afterwards. Two parameters whose
# scripts overlap can leave its stand-in in place, and CACE's console, which writes to whatever
# sys.stdout is, then logs into itself without end. The console is held to the real stdout.
def pin_console():
    from cace.logging import logger
    logger.console.file = sys.__stdout__


def main(arguments):
    if len(arguments) != 4:
        fail(2, "usage: cace_run.py DATASHEET RUNS JOBS RESULTS")
    datasheet, runs, jobs, results_path = arguments
    if not jobs.isdigit() or int(jobs) < 1:
        fail(2, f"jobs '{jobs}' is not a count")
    runs = os.path.abspath(runs)
    results_path = os.path.abspath(results_path)

    try:
        import cace
        from cace.parameter.parameter_manager import ParameterManager
    except Exception as error:
        fail(3, f"CACE does not import: {error}")
    pin_console()

    # CACE reports a datasheet that it cannot read by returning 1 here, while its own command
    # then exits 0. So the load is checked here, and every parameter must come back with a result.
    manager = ParameterManager(max_runs=1, run_path=runs, max_jobs=int(jobs))
    if manager.load_datasheet(datasheet):
        fail(2, f"CACE could not read {datasheet}")
    for key, value in (("force", False), ("noplot", True), ("nosim", False), ("sequential", False),
                       ("netlist_source", "schematic"), ("parallel_parameters", int(jobs))):
        manager.set_runtime_options(key, value)

    names = manager.get_all_pnames()
    if not names:
        fail(2, f"{datasheet} has no parameters")
    for name in names:
        manager.queue_parameter(name)
    if manager.run_parameters_async():
        fail(1, "CACE could not make the netlist of the design")
    manager.join_parameters()

    # RESULTS
    types = manager.get_result_types()
    results = manager.get_results()
    written = {"cace": cace.__version__, "parameters": {}}
    for name in names:
        entry = {"result": types[name].name if name in types else "MISSING", "figures": {}, "status": {}}
        for figure, result in results.get(name, {}).items():
            entry["figures"][figure] = list(result.values)
            entry["status"][figure] = {key: value for key, value in result.status.items() if value}
        written["parameters"][name] = entry

    # CACE 2.13 marks a limit as failed but lets the parameter pass when the value is exactly 0.
    for entry in written["parameters"].values():
        if entry["result"] == "SUCCESS" and any("fail" in status.values() for status in entry["status"].values()):
            entry["result"] = "FAILURE"
    with open(results_path, "w") as out:
        json.dump(written, out, indent=1)

    missed = [name for name in names if written["parameters"][name]["result"] != "SUCCESS"]
    if missed:
        fail(1, "CACE did not pass " + ", ".join(
            f"{name} ({written['parameters'][name]['result'].lower()})" for name in missed))


if __name__ == "__main__":
    main(sys.argv[1:])
