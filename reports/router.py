import argparse
import subprocess
import sys
import tempfile
from pathlib import Path


def run_case(pavise, template, stick, out):
    run = subprocess.run([str(pavise), "--template", str(template), "--out", str(out), str(stick)],
                         capture_output=True, text=True, timeout=300)
    names = [line.split()[0] for line in run.stdout.splitlines() if line.strip()]
    if run.returncode == 0:
        if not names or any(not (out / f"{name}.mag").is_file() for name in names):
            return "error", f"pavise exited 0 but wrote no layout: {run.stdout.strip()!r}"
        return "routed", ""
    message = run.stderr.strip().splitlines()[-1] if run.stderr.strip() else ""
    if run.returncode == 1 and "unroutable net" in message:
        return "unrouted", message.split("unroutable ", 1)[1]
    return "error", f"exit {run.returncode}: {message or 'no message'}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="completion of the router over its own cases")
    parser.add_argument("cases", type=Path)
    parser.add_argument("--pavise", type=Path, default=Path("build/generator/pavise"))
    parser.add_argument("--template", type=Path, default=Path("tech/template.toml"))
    arguments = parser.parse_args(argv)

    sticks = sorted(arguments.cases.glob("*.stick")) if arguments.cases.is_dir() else []
    if not sticks:
        print(f"router: no cases in {arguments.cases}")
        return 1

    results = {}
    with tempfile.TemporaryDirectory() as folder:
        for stick in sticks:
            out = Path(folder) / stick.stem
            out.mkdir()
            results[stick.name] = run_case(arguments.pavise, arguments.template, stick, out)

    routed = sum(state == "routed" for state, _ in results.values())
    print(f"router: {routed} of {len(results)} cases routed ({100.0 * routed / len(results):.1f}%)")
    for name, (state, detail) in results.items():
        if state == "unrouted":
            print(f"  not routed: {name}: {detail}")
    errors = [(name, detail) for name, (state, detail) in results.items() if state == "error"]
    for name, detail in errors:
        print(f"  could not run: {name}: {detail}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
