"""Worst code error of the DC sweep."""

from .post import judge_codes, run

if __name__ == "__main__":
    run(lambda: judge_codes("converter.txt", points=8))
