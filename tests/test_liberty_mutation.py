import random
from pathlib import Path

from trawlib.liberty import Group, LibertyError, parse_text, write_text

CASES = Path(__file__).parent / "cases"
ALPHABET = '{}();:,"\\/*\n\r\t #[]-+.eE0a'


def mutate(text: str, rng: random.Random) -> str:
    for _ in range(rng.randint(1, 3)):
        at = rng.randrange(len(text) + 1)
        span = rng.randint(1, 20)
        match rng.randrange(5):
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
