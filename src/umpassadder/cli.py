"""Command line: ``umpassadder <command> ...``.

Each sub-command lives in its own module and registers itself through ``add_parser``;
user errors become one line on stderr and exit code 2, a failed check exit code 1, a
missing tool (``errors.ToolMissing``, e.g. graphviz's dot for ``bdd --dot``) exit code 3:
never a traceback.
"""
from __future__ import annotations

import argparse
import importlib
import logging
import sys

from umpassadder.errors import CheckFailed, ToolMissing, UserError, missing_tool_line

# sub-command name -> module exposing add_parser(subparsers) and run(args) -> int
COMMANDS: dict[str, str] = {
    "run": "umpassadder.commands.run_cmd",
    "bdd": "umpassadder.commands.bdd_cmd",
    "prove": "umpassadder.commands.prove_cmd",
    "build": "umpassadder.commands.build_cmd",
    "liberty": "umpassadder.commands.liberty_cmd",
    "sta": "umpassadder.commands.sta_cmd",
    "datasheets": "umpassadder.commands.datasheets_cmd",
    "sim": "umpassadder.commands.sim_cmd",
    "compare": "umpassadder.commands.compare_cmd",
    "bench": "umpassadder.commands.bench_cmd",
    "check": "umpassadder.commands.check_cmd",
    "views": "umpassadder.commands.views_cmd",
    "block": "umpassadder.commands.block_cmd",
    "density": "umpassadder.commands.density_cmd",
    "synth": "umpassadder.commands.synth_cmd",
    "lib": "umpassadder.commands.lib_cmd",
    "unmet": "umpassadder.commands.unmet_cmd",
}


class _Parser(argparse.ArgumentParser):
    """argparse prints usage + message and exits 2; keep it to one line."""

    def error(self, message: str) -> None:  # type: ignore[override]
        sys.stderr.write(f"umpassadder: error: {message}\n")
        raise SystemExit(2)


def _command_of(argv: list[str]) -> str | None:
    """The sub-command ``argv`` names (its first word that is no option), if known."""
    word = next((a for a in argv if not a.startswith("-")), None)
    return word if word in COMMANDS else None


def build_parser(only: str | None = None) -> argparse.ArgumentParser:
    """The parser of every sub-command; with ``only``, that one's in full and the others
    by name alone (importing a command module costs up to a second: the CLI is started
    hundreds of times by the tests, and a command needs only its own options)."""
    parser = _Parser(prog="umpassadder", description=__doc__.splitlines()[0])
    parser.add_argument("-v", "--verbose", action="store_true", help="debug logging")
    sub = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)
    for name, modname in COMMANDS.items():
        if only is None or name == only:
            importlib.import_module(modname).add_parser(sub)
        else:
            sub.add_parser(name)
    return parser


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = build_parser(_command_of(argv))
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.DEBUG if args.verbose else logging.INFO,
                        format="%(levelname)s %(name)s: %(message)s")
    modname = COMMANDS[args.command]
    try:
        return int(importlib.import_module(modname).run(args) or 0)
    except UserError as exc:
        sys.stderr.write(f"umpassadder: error: {exc}\n")
        return 2
    except ToolMissing as exc:
        sys.stderr.write(missing_tool_line(exc) + "\n")
        return 3
    except CheckFailed as exc:
        sys.stderr.write(f"umpassadder: FAILED: {exc}\n")
        return 1
    except OSError as exc:
        # a file or folder the system refused (permissions, full disk, a file where a
        # folder must go): one line naming it, never a traceback
        where = f" {exc.filename}" if exc.filename else ""
        sys.stderr.write(f"umpassadder: error:{where}: {exc.strerror or exc}\n")
        return 2
    except KeyboardInterrupt:
        sys.stderr.write("umpassadder: interrupted\n")
        return 130


if __name__ == "__main__":
    raise SystemExit(main())
