# ------------------------------------------------------------------
# test_sections.py  one model section a session
# ------------------------------------------------------------------
import subprocess

import pytest

from prelay import cells, measure, spice

LIBRARY = """* two corners and a look-alike
.LIB tt
.param corner=1
.include tt/fet.spice
.include "tt/res.spice"
.include {absolute}
.ENDL tt

.lib tt_mm
.param corner=2
.include tt/fet.spice
.endl

.lib ff
.param corner=3
.include ff/fet.spice
.endl ff
"""

INVERTER = """* inverter both ways
.lib "{library}" tt
.temp 25
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
vdd vdd 0 1.8
vin in 0 pwl(0 0 100p 0 150p 1.8)
cl out 0 5f
.control
tran 1p 400p
meas tran fall when v(out)=0.9 fall=1
meas tran least min v(out)
echo "fall = $&fall"
echo "least = $&least"
quit
.endc
.end
"""

OPERATING_POINT = """.control
echo "point = 0"
op
let {name} = {value}
let celsius = v(tsense)
let supply = v(vpwr)
echo "{name}_0 = $&{name}"
echo "celsius_0 = $&celsius"
echo "supply_0 = $&supply"
echo "prelay points done"
quit
.endc
.end
"""

DIVIDER = """* divider through a model section
.lib "{library}" tt
.temp 25
v1 a 0 1
r1 a b {{top}}
r2 b 0 1k
vvpwr vpwr 0 1.8
btsense tsense 0 v=temper
""" + OPERATING_POINT.format(name="half", value="v(b)")
CORNER = cells.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def write_library(folder, text=LIBRARY):
    for name in ("tt/fet.spice", "tt/res.spice", "ff/fet.spice"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(f"* {name}\n")
    absolute = folder / "absolute.spice"
    absolute.write_text("* absolute\n")
    path = folder / "models.lib.spice"
    path.write_text(text.format(absolute=absolute))
    return path


def deck(library, section="tt"):
    return f'* deck\n.lib "{library}" {section}\n.include "{library.parent / "absolute.spice"}"\n'


def test_sections_are_read_in_either_case_with_or_without_the_name_at_the_end(tmp_path):
    sections = spice.library_sections(write_library(tmp_path))
    assert list(sections) == ["tt", "tt_mm", "ff"]
    assert sections["tt_mm"] == [".param corner=2", ".include tt/fet.spice"]


def test_section_copy_makes_relative_includes_absolute_and_keeps_the_rest(tmp_path):
    library = write_library(tmp_path)
    text = spice.section_text(library, "TT")
    assert f".include {tmp_path}/tt/fet.spice" in text
    assert f'.include "{tmp_path}/tt/res.spice"' in text
    assert f".include {tmp_path}/absolute.spice" in text
    assert ".param corner=1" in text and "corner=2" not in text
    assert text.splitlines()[2] == ".lib tt" and text.splitlines()[-1] == ".endl tt"


def test_deck_names_the_copy_of_its_section_and_not_of_a_look_alike(tmp_path):
    library = write_library(tmp_path)
    folder = tmp_path / "build" / "models"
    run = spice.one_section_deck(deck(library, "tt_mm"), folder)
    (copy,) = folder.glob("*/tt_mm.lib.spice")
    assert f'.lib "{copy}" tt_mm' in run
    assert "corner=2" in copy.read_text() and "corner=1" not in copy.read_text()
    assert f'.include "{library.parent / "absolute.spice"}"' in run


def test_library_of_one_section_and_includes_stay_as_they_are(tmp_path):
    single = tmp_path / "single.lib.spice"
    single.write_text(".lib tt\n.param corner=1\n.endl tt\n")
    (tmp_path / "absolute.spice").write_text("* absolute\n")
    text = deck(single)
    assert spice.one_section_deck(text, tmp_path / "models") == text
    assert not (tmp_path / "models").exists()


@pytest.mark.parametrize("text, message", [
    (LIBRARY.replace(".endl ff", ""), "section ff has no .endl"),
    (LIBRARY.replace(".endl ff", ".endl ss"), ".endl ss closes no open section"),
    (LIBRARY.replace(".ENDL tt", ""), "section tt_mm opens inside section tt"),
    (LIBRARY + ".lib TT\n.endl\n", "section TT is given twice"),
])
def test_garbled_library_fails(tmp_path, text, message):
    library = write_library(tmp_path, text)
    with pytest.raises(spice.RunError, match=message):
        spice.one_section_deck(deck(library), tmp_path / "models")


def test_missing_section_or_library_fails(tmp_path):
    library = write_library(tmp_path)
    with pytest.raises(spice.RunError, match="has no section ss"):
        spice.one_section_deck(deck(library, "ss"), tmp_path / "models")
    engine = spice.Engine(tmp_path / "build", jobs=1)
    absent = spice.Deck("absent", deck(tmp_path / "absent.lib.spice"), [0], ("x",))
    with pytest.raises(spice.RunError, match="does not exist"):
        engine.key(absent)


def test_key_follows_a_file_of_the_section_and_not_one_of_another(tmp_path):
    library = write_library(tmp_path)
    engine = spice.Engine(tmp_path / "build", jobs=1)
    session = spice.Deck("tt", deck(library), [0], ("x",))
    key = engine.key(session)
    (tmp_path / "ff" / "fet.spice").write_text("* ff/fet.spice changed\n")
    assert engine.key(session) == key
    (tmp_path / "tt" / "res.spice").write_text("* tt/res.spicf\n")
    assert engine.key(session) != key


def test_kit_section_gives_the_measures_of_the_whole_library(tmp_path, models):
    folder = tmp_path / "build" / "models"
    text = INVERTER.format(library=models)
    outputs = []
    for name, run in (("whole", text), ("section", spice.one_section_deck(text, folder))):
        place = tmp_path / name
        place.mkdir()
        (place / ".spiceinit").write_text(spice.INIT)
        (place / "deck.sp").write_text(run)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, capture_output=True,
                              text=True, check=True)
        outputs.append([line for line in done.stdout.splitlines()
                        if line.startswith(("fall =", "least ="))])
    assert str(folder) in spice.one_section_deck(text, folder)
    assert len(outputs[0]) == 2 and "failed" not in "".join(outputs[0])
    assert outputs[0] == outputs[1]


def test_run_folder_is_cleared_and_the_cache_keeps_what_ran(tmp_path):
    library = write_library(tmp_path)
    (tmp_path / "tt" / "fet.spice").write_text(".include nested.spice\n")
    (tmp_path / "tt" / "nested.spice").write_text(".param top=1k\n")
    engine = spice.Engine(tmp_path / "build", jobs=1)
    divider = spice.Deck("divider", DIVIDER.format(library=library), [{"k": 0}],
                         ("half", *measure.GUARD), [CORNER])
    first = spice.Deck("first", divider.text + "* first\n", divider.points, divider.measures,
                       [CORNER])
    engine.run(first)

    stray = tmp_path / "build" / "runs" / "w0" / "nested.spice"
    stray.write_text(".param top=3k\n")
    output = engine.run(divider)
    assert output.values[0]["half"] == pytest.approx(0.5)
    assert not stray.exists()

    entry = tmp_path / "build" / "cache" / engine.key(divider)
    assert (entry / ".spiceinit").read_text() == spice.INIT
    ran = (entry / "deck.sp").read_text()
    assert f"* section tt of {library}, run from the copy below" in ran
    assert ran == engine.text(divider) and ran != divider.text


PFET = """* pfet_01v8 bin whose parameters the model check changes
.lib "{library}" ff
.temp -40
xp d g vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
vvpwr vpwr 0 1.95
vg g 0 0.9
vd d 0 0.9
btsense tsense 0 v=temper
""" + OPERATING_POINT.format(name="drain", value="i(vd)")


def test_model_checks_run_and_change_the_figure(tmp_path, models, monkeypatch):
    corner = cells.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)
    pfet = spice.Deck("pfet", PFET.format(library=models), [{"k": 0}],
                      ("drain", *measure.GUARD), [corner])
    checked = spice.Engine(tmp_path / "checked", jobs=1).run(pfet)
    assert "A2 is set to 1 and A1 is set to 0" in checked.text

    monkeypatch.setattr(spice, "INIT", spice.INIT + "set ng_nomodcheck\n")
    unchecked = spice.Engine(tmp_path / "unchecked", jobs=1).run(pfet)
    assert "A2 is set to 1" not in unchecked.text
    assert unchecked.values[0]["drain"] != pytest.approx(checked.values[0]["drain"], rel=1e-4)
