from .lookup import lookup, lookup_1d
from .parser import LibertyError, parse_file, parse_text, read_text
from .roundtrip import round_trip
from .tree import Attribute, ComplexAttribute, Define, Group, TableError, difference, quote, table_rows, unquote
from .writer import write_file, write_text

__all__ = [
    "Attribute",
    "ComplexAttribute",
    "Define",
    "Group",
    "difference",
    "LibertyError",
    "lookup",
    "lookup_1d",
    "parse_file",
    "parse_text",
    "read_text",
    "round_trip",
    "quote",
    "TableError",
    "table_rows",
    "unquote",
    "write_file",
    "write_text",
]
