import random
import re
from pathlib import Path

import pytest

from trawlib.liberty import Group, LibertyError, parse_text, write_text

CASES = Path(__file__).parent / "cases"
ALPHABET = '{}();:,"\\/*\n\r\t #[]-+.eE0a'
# control characters, non-ASCII characters and undecodable bytes as surrogateescape reads them
FOREIGN = ["\x00", "\x07", "\x0c", "\x13", "\x1e", "\x7f", "\x85", "\u00a0", "\u00e9", "\udcdd", "\udce3", "\udcbd"]
QUOTED = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*', re.S)


def mutate(text: str, rng: random.Random) -> str:
    for _ in range(rng.randint(1, 3)):
        at = rng.randrange(len(text) + 1)
        span = rng.randint(1, 20)
        match rng.randrange(6):
            case 0:
                text = text[:at] + text[at + 1 :]
            case 1:
                text = text[:at] + rng.choice(ALPHABET) + text[at:]
            case 2:
                text = text[:at] + rng.choice(ALPHABET) + text[at + 1 :]
            case 3:
                text = text[:at] + text[at + span :]
            case 4:
                text = text[:at] + text[at : at + span] + text[at:]
            case 5:
                text = text[:at] + rng.choice(FOREIGN) + text[at:]
    return text


def test_mutations_parse_or_raise_liberty_error():
    original = (CASES / "small.lib").read_text()
    rng = random.Random(20240613)
    parsed = failed = 0
    for number in range(2000):
        text = mutate(original, rng)
        try:
            tree = parse_text(text, filename=f"mutation{number}")
        except LibertyError as error:
            failed += 1
            assert error.file == f"mutation{number}"
            assert 1 <= error.line <= text.count("\n") + 1
            assert error.column >= 1
            assert str(error).startswith(f"mutation{number}:{error.line}:{error.column}: ")
        else:
            parsed += 1
            assert isinstance(tree, Group)
            assert parse_text(write_text(tree)) == tree, f"mutation {number}"
    assert parsed > 0 and failed > 0


def landing(text: str, at: int) -> str | None:
    """'string' or 'comment' where a character inserted at `at` lands inside one and leaves it whole."""
    for match in QUOTED.finditer(text):
        start, end = match.span()
        if match.group().startswith('"'):
            if start < at < end and text[at - 1] != "\\":
                return "string"
        elif match.group().startswith("/*"):
            if start + 2 <= at <= end - 2:
                return "comment"
        elif start + 2 <= at <= end:
            return "comment"
    return None


@pytest.mark.parametrize("character", FOREIGN)
def test_inserted_foreign_characters_fail_outside_strings_and_comments(character):
    original = (CASES / "small.lib").read_text()
    reference = parse_text(original)
    rng = random.Random(20261220)
    strings = comments = outside = 0
    for at in rng.sample(range(len(original) + 1), 300):
        text = original[:at] + character + original[at:]
        line = original.count("\n", 0, at) + 1
        column = at - original.rfind("\n", 0, at)
        place = landing(original, at)
        if place == "string":
            strings += 1
            written = write_text(parse_text(text))
            assert written.count(character) == 1, f"{character!r} at {line}:{column}"
            assert written.replace(character, "") == write_text(reference)
            continue
        if place == "comment":
            comments += 1
            assert parse_text(text) == reference, f"{character!r} at {line}:{column}"
            continue
        outside += 1
        with pytest.raises(LibertyError) as caught:
            parse_text(text)
        found = (caught.value.line, caught.value.column)
        # after a backslash the backslash is the first fault
        allowed = {(line, column), (line, column - 1)} if original[at - 1 : at] == "\\" else {(line, column)}
        assert found in allowed, f"{character!r} at {line}:{column}: {caught.value}"
    assert strings > 0 and comments > 0 and outside > 0
