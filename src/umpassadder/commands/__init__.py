"""Sub-command modules of the CLI (one per command)."""
