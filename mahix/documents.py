# ==============================================================================
# documents.py  generated blocks of the reStructuredText documents
# ==============================================================================

import textwrap

WIDTH = 90


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), WIDTH)


def replace_block(text, begin, end, block, error=ValueError):
    """The text with the block between one pair of markers replaced, markers included."""
    start = text.find(begin)
    stop = text.find(end)
    if start < 0 or stop < start or text.count(begin) != 1 or text.count(end) != 1:
        raise error(f"the document has no single pair of markers '{begin}' and '{end}'")
    return text[:start] + block + text[stop + len(end):]
