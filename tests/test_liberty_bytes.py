import gzip
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from soleak.cli import main
from soleak.liberty import LibertyError, parse_file, parse_text, subset, write_library
from soleak.liberty.parse import reference

CASES = Path(__file__).parent / "cases" / "liberty"
LATIN1 = ("latin1_notice.lib", "latin1_comment.lib", "latin1_string.lib")


def _decoded(data):
    return data.decode("utf-8", errors="surrogateescape")


# bytes that are not UTF-8 in comments and strings

@pytest.mark.parametrize("name, byte", [("latin1_notice.lib", b"Soci\xe9t\xe9"),
                                        ("latin1_string.lib", b'"r\xe9sum\xe9"')])
def test_a_latin1_byte_is_written_back_as_the_same_byte(tmp_path, name, byte):
    assert byte in (CASES / name).read_bytes()
    output = tmp_path / name
    assert main(["subset", str(CASES / name), "-o", str(output), "--cells", "inverter"]) == 0
    assert byte in output.read_bytes()
    assert parse_file(output) == parse_file(CASES / name)


def test_the_notice_keeps_its_latin1_byte():
    library = parse_file(CASES / "latin1_notice.lib")
    assert library.notice == ("/* a made-up library whose notice holds a Latin-1 byte: (c) Soci\udce9t\udce9 */",)


def test_the_string_keeps_its_latin1_byte():
    library = parse_file(CASES / "latin1_string.lib")
    assert library.get("comment").encode("utf-8", errors="surrogateescape") == b"r\xe9sum\xe9"


def test_a_latin1_byte_in_a_comment_inside_the_library_is_read(tmp_path):
    source = CASES / "latin1_comment.lib"
    assert b"caf\xe9" in source.read_bytes()
    output = tmp_path / "out.lib"
    assert main(["subset", str(source), "-o", str(output), "--cells", "inverter"]) == 0
    # comments inside the library are not kept, only the notice before it
    assert b"caf\xe9" not in output.read_bytes()
    assert parse_file(output) == parse_file(source)


@pytest.mark.parametrize("name", LATIN1)
def test_both_readers_read_a_latin1_byte(name):
    text = _decoded((CASES / name).read_bytes())
    assert reference(text, name) == parse_text(text, name)


def test_a_cell_name_of_a_latin1_byte_is_printed_on_a_strict_standard_output(tmp_path):
    path = tmp_path / "name.lib"
    path.write_bytes((CASES / "latin1_string.lib").read_bytes().replace(b"cell (inverter)", b'cell ("invert\xe9r")'))
    output = tmp_path / "out.lib"
    environment = os.environ | {"PYTHONIOENCODING": "utf-8:strict"}
    done = subprocess.run([sys.executable, "-m", "soleak.cli", "subset", str(path), "-o", str(output), "--cells",
                           b"invert\xe9r"], capture_output=True, env=environment, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout == f"wrote {output}: 1 cell (invert\\xe9r), 0 tables changed\n".encode()
    assert b'cell ("invert\xe9r")' in output.read_bytes()


def test_valid_utf8_is_read_as_utf8(tmp_path):
    path = tmp_path / "utf8.lib"
    path.write_bytes((CASES / "latin1_string.lib").read_bytes().replace(b"r\xe9sum\xe9", "résumé".encode()))
    library = parse_file(path)
    assert library.get("comment") == "résumé"
    write_library(library, tmp_path / "out.lib")
    assert "résumé".encode() in (tmp_path / "out.lib").read_bytes()


# what is not Liberty text

@pytest.mark.parametrize("old, new, place, byte", [
    (b"table_lookup", b"table_lo\xe9kup", "3:25", "0xe9"),
    (b"  delay_model", b"  \xe9delay_model", "3:3", "0xe9"),
    (b"  delay_model", b"  \x1fdelay_model", "3:3", "0x1f"),
    (b"(inverter)", b"(invert\xc3er)", "9:15", "0xc3"),
])
def test_a_byte_outside_comments_and_strings_refuses_the_file(tmp_path, old, new, place, byte):
    path = tmp_path / "bad.lib"
    data = (CASES / "latin1_comment.lib").read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(LibertyError, match=f"bad.lib:{place}: not Liberty text: byte {byte}$"):
        parse_file(path)
    with pytest.raises(LibertyError, match=f"bad.lib:{place}: not Liberty text: byte {byte}$"):
        reference(_decoded(path.read_bytes()), str(path))


def test_a_nul_byte_in_a_comment_refuses_the_file():
    path = CASES / "nul_comment.lib"
    line = path.read_bytes().split(b"\n").index(b"  /* a NUL \x00 byte */") + 1
    with pytest.raises(LibertyError, match=f"nul_comment.lib:{line}:12: not Liberty text: byte 0x00$"):
        parse_file(path)


@pytest.mark.parametrize("old, new, place", [
    (b"  delay_model", b"  \x00delay_model", "3:3"),
    (b'"r\xe9sum\xe9"', b'"r\x00sume"', "7:15"),
    (b"/* a made-up", b"/* a \x00made-up", "1:6"),
])
def test_a_nul_byte_anywhere_refuses_the_file(tmp_path, old, new, place):
    path = tmp_path / "nul.lib"
    data = (CASES / "latin1_string.lib").read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(LibertyError, match=f"nul.lib:{place}: not Liberty text: byte 0x00$"):
        parse_file(path)


def test_the_first_byte_that_is_not_text_is_named_before_a_later_nul():
    text = "library (a) {\n  \udc8b\n  /* \x00 */\n}\n"
    with pytest.raises(LibertyError, match="t:2:3: not Liberty text: byte 0x8b$"):
        parse_text(text, "t")
    # a byte that is not UTF-8 in a comment before the NUL is read
    text = "/* \udc8b */ library (a) {\n  /* \x00 */\n}\n"
    with pytest.raises(LibertyError, match="t:2:6: not Liberty text: byte 0x00$"):
        parse_text(text, "t")


def test_a_gzip_compressed_library_is_refused(tmp_path):
    path = tmp_path / "small.lib.gz"
    path.write_bytes(gzip.compress((CASES / "small.lib").read_bytes(), mtime=0))
    with pytest.raises(LibertyError, match=r"small.lib.gz:1:1: not Liberty text: byte 0x1f$"):
        parse_file(path)
    assert main(["subset", str(path), "-o", str(tmp_path / "out.lib"), "--cells", "dff_cell"]) == 1
    assert not (tmp_path / "out.lib").exists()


def test_a_garbled_input_is_still_refused_as_before(tmp_path):
    with pytest.raises(LibertyError, match=r"unterminated_string.lib:\d+:\d+: unterminated string"):
        parse_file(CASES / "unterminated_string.lib")
    with pytest.raises(LibertyError, match="no such Liberty file"):
        parse_file(tmp_path / "missing.lib")


def test_a_refused_file_writes_nothing(tmp_path):
    library = subset(parse_file(CASES / "latin1_string.lib"), ["inverter"])[0]
    library.notice = ("/* a \x00 */",)
    with pytest.raises(LibertyError, match="not Liberty text: byte 0x00"):
        write_library(library, tmp_path / "out.lib")
    assert list(tmp_path.iterdir()) == []


# what OpenSTA does with the same files

def _sta(tmp_path, path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs read\n")
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          errors="replace", timeout=60)
    return done.stdout + done.stderr


@pytest.mark.sta
@pytest.mark.parametrize("name", LATIN1 + ("nul_comment.lib",))
def test_opensta_reads_latin1_and_nul_bytes_in_comments_and_strings(tmp_path, name):
    output = _sta(tmp_path, CASES / name)
    assert output.strip() == "read", output


@pytest.mark.sta
def test_opensta_reads_a_nul_byte_in_a_string(tmp_path):
    path = tmp_path / "nul.lib"
    path.write_bytes((CASES / "latin1_string.lib").read_bytes().replace(b"r\xe9sum\xe9", b"r\x00sume", 1))
    assert _sta(tmp_path, path).strip() == "read"


@pytest.mark.sta
def test_opensta_reads_a_gzip_compressed_library(tmp_path):
    path = tmp_path / "latin1.lib.gz"
    path.write_bytes(gzip.compress((CASES / "latin1_string.lib").read_bytes(), mtime=0))
    assert _sta(tmp_path, path).strip() == "read"


@pytest.mark.sta
@pytest.mark.parametrize("new", [b"  \xe9delay_model", b"  \x00delay_model", b"  \x1fdelay_model"])
def test_opensta_refuses_a_byte_outside_comments_and_strings(tmp_path, new):
    path = tmp_path / "bad.lib"
    path.write_bytes((CASES / "latin1_string.lib").read_bytes().replace(b"  delay_model", new, 1))
    assert "bad.lib line 3, syntax error" in _sta(tmp_path, path)
