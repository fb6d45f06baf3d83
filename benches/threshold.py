"""Untrimmed quasi-static rising threshold at the mid code."""

import sys

import uvlo
from model import divider


def main():
    uvlo.select()
    rise, _, _ = uvlo.untrimmed("threshold", divider.CODE_MID, uvlo.temperature())
    uvlo.report("rise_v", rise, missing=0.0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
