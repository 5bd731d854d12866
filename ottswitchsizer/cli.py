"""ottswitchsizer command line."""

import importlib
import sys

SUBCOMMANDS = {
    "spec": "ottswitchsizer.spec",
    "netlist": "ottswitchsizer.netlist",
    "stress-deck": "ottswitchsizer.stressgen",
    "read": "ottswitchsizer.readers",
    "layout": "ottswitchsizer.layout",
    "fft": "ottswitchsizer.fft",
    "wiring": "ottswitchsizer.parasitics",
    "equations": "ottswitchsizer.comparison",
    "tables": "ottswitchsizer.devices",
}

USAGE = "usage: python -m ottswitchsizer {%s} ..." % ",".join(SUBCOMMANDS)


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]

    if argv and argv[0] in ("-h", "--help"):
        print(USAGE)
        return 0
    if not argv or argv[0] not in SUBCOMMANDS:
        if argv:
            print(f"ottswitchsizer: unknown subcommand {argv[0]!r}", file=sys.stderr)
        print(USAGE, file=sys.stderr)
        return 2

    # Import only the module that was asked for, so one broken module leaves the others usable
    name = SUBCOMMANDS[argv[0]]
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        print(f"ottswitchsizer: {argv[0]}: module {name} is missing", file=sys.stderr)
        return 2

    status = module.main(argv[1:])
    return 0 if status is None else status
