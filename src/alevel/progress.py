"""Progress lines of long runs: a time stamp and what is being done, flushed at once."""
from __future__ import annotations

import time


def say(msg: str) -> None:
    print(f"[alevel {time.strftime('%H:%M:%S')}] {msg}", flush=True)
