import sys

from hilint import check

COMMANDS = {"check": check.main}


HELP = """usage: hilint COMMAND ...

QA decks for SG13G2 cell libraries.

commands:
  check    template, guard-ring and symmetry decks on cell layouts (hilint check --help)
"""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in ("-h", "--help"):
        print(HELP, end="")
        return 0
    if not argv or argv[0] not in COMMANDS:
        print(HELP, end="", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
