"""Groups of a Liberty file read as text, for the tests."""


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
