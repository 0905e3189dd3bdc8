"""Groups of a Liberty file read as text, for the tests."""

import re


def group(text: str, head: str) -> str:
    """The group that starts at head, through its closing brace."""
    start = text.index(head)
    depth = 0
    for k in range(start, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return text[start:k + 1]
    raise AssertionError(f"{head} not closed")


def groups(text: str, head: str) -> list[str]:
    """Every group that starts at head, in the order of the text."""
    return [group(text[match.start():], head) for match in re.finditer(re.escape(head), text)]


def table(text: str) -> tuple[list[float], list[float], list[list[float]]]:
    """index_1, index_2 and the rows of values of a table group."""
    def numbers(line: str) -> list[float]:
        return [float(value) for value in line.split(",")]

    first, second = (numbers(re.search(rf'index_{n} \("([^"]*)"\)', text).group(1)) for n in (1, 2))
    return first, second, [numbers(line) for line in re.findall(r'"([^"]*)"', text.split("values (")[1])]
