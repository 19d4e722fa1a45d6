"""Solve one Ectal CP-SAT model given as JSON and print the reply as JSON.

The model comes from the Rust core (src/solver.rs). We build it with ortools, solve it with
one worker, a fixed seed and a limit in deterministic time, and print the status, the
objective, every variable's value, the model size and the deterministic time used.
"""

import json
import sys

from ortools.sat.python import cp_model


def literal(variables, code):
    return variables[code] if code >= 0 else variables[-code - 1].Not()


def build(spec):
    model = cp_model.CpModel()
    variables = [model.NewIntVar(v["domain"][0], v["domain"][1], v["name"]) for v in spec["variables"]]
    for item in spec["constraints"]:
        if "linear" in item:
            linear = item["linear"]
            terms = sum(c * variables[v] for v, c in zip(linear["vars"], linear["coeffs"]))
            constraint = model.AddLinearConstraint(terms, linear["lo"], linear["hi"])
            enforce = [literal(variables, code) for code in item.get("enforce", [])]
            if enforce:
                constraint.OnlyEnforceIf(enforce)
        elif "clause" in item:
            model.AddBoolOr([literal(variables, code) for code in item["clause"]])
        elif "at_most_one" in item:
            model.AddAtMostOne([literal(variables, code) for code in item["at_most_one"]])
        elif "circuit" in item:
            model.AddCircuit([(tail, head, literal(variables, code)) for tail, head, code in item["circuit"]])
        else:
            raise ValueError(f"unknown constraint {sorted(item)}")
    hints = spec.get("hints", {})
    for v, value in zip(hints.get("vars", []), hints.get("values", [])):
        model.AddHint(variables[v], value)
    objective = spec.get("objective", {})
    if objective.get("vars"):
        model.Minimize(sum(c * variables[v] for v, c in zip(objective["vars"], objective["coeffs"])))
    return model, variables


def solve(spec):
    model, variables = build(spec)
    parameters = spec["parameters"]
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = int(parameters["seed"])
    solver.parameters.max_deterministic_time = float(parameters["max_deterministic_time"])
    status = solver.Solve(model)
    found = status in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    return {
        "status": solver.StatusName(status),
        "objective": solver.ObjectiveValue() if found else 0,
        "values": [solver.Value(v) for v in variables] if found else [],
        "deterministic_time": solver.deterministic_time,
        "variables": len(variables),
        "constraints": len(spec["constraints"]),
    }


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: cpsat.py MODEL.json")
    with open(argv[1]) as handle:
        spec = json.load(handle)
    json.dump(solve(spec), sys.stdout)
    sys.stdout.write("\n")


if __name__ == "__main__":
    main(sys.argv)
