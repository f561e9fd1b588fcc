"""Run a plain deck at one corner outside signoff, while designing a block."""

import argparse
import pathlib
import re
import sys

import kit


def expand(deck_path, seen=None):
    """Inline the deck's .include lines, resolving $ROOT and paths relative to the deck."""
    seen = seen or set()
    lines = []
    for line in pathlib.Path(deck_path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = match.group(1).replace("$ROOT", str(kit.ROOT))
        path = pathlib.Path(target)
        if not path.is_absolute():
            path = (pathlib.Path(deck_path).parent / path).resolve()
        if path in seen:
            continue
        seen.add(path)
        lines.extend(expand(path, seen))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder, one for each worker")
    parser.add_argument("--minutes", type=float, default=10)
    args = parser.parse_args(argv)
    header, _ = kit.header(args.corner)
    body = expand(args.deck)
    text = body[0] + "\n" + header + "\n".join(body[1:]) + "\n"
    text = text.replace("$ROOT", str(kit.ROOT))
    log = kit.run(text, pathlib.Path(args.dir).resolve(), pathlib.Path(args.deck).stem,
                  timeout=60 * args.minutes)
    sys.stdout.write(log.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
