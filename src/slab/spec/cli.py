"""`slab spec` prints the table; `slab spec check RESULTS...` holds bench figures against it."""
import sys

import click

from slab.spec import check_results, load_spec, render, table_rows


@click.group(invoke_without_command=True, context_settings=dict(help_option_names=["-h", "--help"]))
@click.pass_context
def cli(ctx):
    """Spec table: row, brief figure, limit in force, hand estimate, margin, reason."""
    if ctx.invoked_subcommand is None:
        spec = load_spec()
        click.echo(render(["row", "brief", "limit in force", "hand estimate", "margin", "reason"],
                          table_rows(spec)))


@cli.command()
@click.argument("results", nargs=-1, required=True, type=click.Path())
@click.option("--require", multiple=True, help="Row id that must have a figure (repeatable).")
@click.option("--all", "require_all", is_flag=True, help="Every row must have figures.")
def check(results, require, require_all):
    """Hold bench results (JSON files or folders) against the spec table."""
    spec = load_spec()
    req = list(spec["rows"]) if require_all else list(require)
    bad = [r for r in req if r not in spec["rows"]]
    if bad:
        raise click.BadParameter(f"unknown row(s): {', '.join(bad)}", param_hint="--require")
    ok, text = check_results(results, spec, req)
    click.echo(text)
    click.echo("spec check: " + ("PASS" if ok else "FAIL"))
    if not ok:
        sys.exit(1)
