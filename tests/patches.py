"""A deliberate test bug kept as a patch (tests/fixtures/*/ *.patch) applied to a copy of the
files it touches, never to the project (not a test file)."""
import re
import shutil
import subprocess


def patched_copy(patch, root, dest, include=None):
    """Copy the files `patch` touches (those matching the glob `include` only, when given)
    from `root` into `dest` and apply the patch there with git apply; returns `dest`."""
    files = re.findall(r"^diff --git a/(\S+) b/", patch.read_text(), re.M)
    args = ["git", "apply"]
    if include:
        args.append(f"--include={include}")
        files = [f for f in files if re.fullmatch(include.replace("*", ".*"), f)]
    for rel in files:
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / rel, dest / rel)
    p = subprocess.run(args + [str(patch)], cwd=dest, capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"git apply {patch.name}: {p.stderr}")
    return dest
