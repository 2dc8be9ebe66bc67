"""Liberty: parse, model, write, expressions, header facts, the leakage convention, tables and operations."""

from soleak.liberty.expressions import ExpressionError, clear_preset_value, parse_expression
from soleak.liberty.header import Header, OperatingConditions, Template
from soleak.liberty.leakage import LeakageConvention, NoConvention, leakage_convention
from soleak.liberty.model import (
    Attribute, ComplexAttribute, Define, Difference, Edit, Group, LibertyError, differences,
    number_text, round5,
)
from soleak.liberty.operations import (
    add_power_pins, merge, read_revision, remove_attributes, remove_groups, rename_corner, scale, set_attribute,
    set_revision, size_templates, sized_name, subset,
)
from soleak.liberty.parse import parse_file, parse_text
from soleak.liberty.tables import Factors, Table, factors_of, read_factors, read_table, table_group
from soleak.liberty.write import WriteError, format_library, undeclared, write_library
