"""Command line: `slab lab N`, `slab grade N`, `slab size`, `slab spec`.

Each lab and grader lives in its own module (slab.labs.labN, slab.grade.labN) exposing a click
command named `cli`; this file only dispatches, so labs can be added without touching it.
"""
import importlib
import os
import sys

import click

from slab.errors import SlabError

FORWARD = dict(ignore_unknown_options=True, allow_extra_args=True, help_option_names=[])


def _load(modname: str, what: str):
    try:
        mod = importlib.import_module(modname)
    except ModuleNotFoundError as e:
        if e.name == modname:
            raise SlabError(f"{what} does not exist (no module {modname})")
        raise
    return mod.cli


@click.group(context_settings=dict(help_option_names=["-h", "--help"]))
@click.version_option(package_name="slab")
def main_group():
    """slab: DEM DAC and 4-bit SAR quantizer labs on IHP SG13G2."""


@main_group.command(context_settings=FORWARD)
@click.argument("number", type=int)
@click.pass_context
def lab(ctx, number):
    """Run lab NUMBER: reference, student folder or starter.

    Examples: `slab lab 1 --ref`, `slab lab 1 work/ana`, `slab lab 1 --init DIR`.
    """
    cmd = _load(f"slab.labs.lab{number}", f"lab {number}")
    cmd.main(args=ctx.args, prog_name=f"slab lab {number}", standalone_mode=False)


@main_group.command(context_settings=FORWARD)
@click.argument("number", type=int)
@click.pass_context
def grade(ctx, number):
    """Grade lab NUMBER on a student folder.

    Example: `slab grade 3 work/ana`; writes results.json.
    """
    cmd = _load(f"slab.grade.lab{number}", f"grader for lab {number}")
    cmd.main(args=ctx.args, prog_name=f"slab grade {number}", standalone_mode=False)


@main_group.command(context_settings=FORWARD)
@click.argument("block")
@click.pass_context
def size(ctx, block):
    """Size BLOCK with the optimiser over batch ngspice.

    Example: `slab size dac --goal area --trials 40`.
    """
    cmd = _load(f"slab.size.{block}", f"sizing of block '{block}'")
    cmd.main(args=ctx.args, prog_name=f"slab size {block}", standalone_mode=False)


@main_group.command(context_settings=FORWARD)
@click.pass_context
def spec(ctx):
    """Print the spec table, or check bench results against it.

    `slab spec` prints it; `slab spec check RESULTS...` holds figures against it.
    """
    from slab.spec.cli import cli as spec_cli
    spec_cli.main(args=ctx.args, prog_name="slab spec", standalone_mode=False)


def main(argv=None):
    """Entry point: every user error becomes one line on stderr and a non-zero exit."""
    try:
        rv = main_group.main(args=argv, prog_name="slab", standalone_mode=False)
    except click.exceptions.Exit as e:
        sys.exit(e.exit_code)
    except click.Abort:
        click.echo("slab: aborted", err=True)
        sys.exit(130)
    except click.ClickException as e:
        click.echo(f"slab: error: {e.format_message()}", err=True)
        sys.exit(2)
    except SlabError as e:
        click.echo(f"slab: error: {e}", err=True)
        sys.exit(2)
    except KeyboardInterrupt:
        click.echo("slab: interrupted", err=True)
        sys.exit(130)
    except Exception as e:  # a bug of ours: still one line, full trace on request
        if os.environ.get("SLAB_DEBUG"):
            raise
        click.echo(f"slab: internal error: {type(e).__name__}: {e} (set SLAB_DEBUG=1 for the trace)",
                   err=True)
        sys.exit(3)
    sys.exit(rv if isinstance(rv, int) else 0)


if __name__ == "__main__":
    main()
