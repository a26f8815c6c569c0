"""The commit that a record was made on, for the records that tools/ writes into doc/."""
import subprocess


def describe():
    """'commit ABC', with a note when the netlists, benches, layout, tools or configurations have
    uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "benches", "layout", "tools",
                            "signoff/*.toml"],
                           capture_output=True, text=True).stdout.strip()
    return f"commit {commit}" + (" with uncommitted changes to its inputs" if dirty else "")
