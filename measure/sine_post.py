"""Worst code error over a slow sine."""

from .post import judge_codes, run

if __name__ == "__main__":
    run(lambda: judge_codes("sine.txt", points=16))
