"""Generated tables inside the design notes, each between its own two comment lines."""


def replace_block(path, start, end, lines):
    """Put lines (which begin with start and end with end) in place of the old block, or append them."""
    text = path.read_text()
    block = "\n".join(lines)
    if start in text:
        head, rest = text.split(start, 1)
        text = head + block + rest.split(end, 1)[1]
    else:
        text = text.rstrip("\n") + "\n\n" + block + "\n"
    path.write_text(text)
