#include "characterize/deck.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <sstream>

#include "geometry/base.hpp"

namespace culvert {

namespace {

// Full precision, so a deck states exactly the grid that the Liberty will carry.
std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

bool is_supply(const std::string& port) { return port == "VDD" || port == "VSS"; }

void header(std::ostringstream& deck, const DeckSetup& setup, const std::string& title) {
    const Corner& c = setup.corner;
    deck << "* " << title << "\n"
         << ".lib " << setup.pdk_root << "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib "
         << mos_section(c.process) << "\n"
         << ".include " << setup.netlist << "\n"
         << ".temp " << number(c.temp) << "\n\n";
}

// The cell between its supplies, with every input driven by a source of its own.
void instance(std::ostringstream& deck, const DeckSetup& setup, const std::map<std::string, std::string>& drives,
              const std::string& load_on) {
    deck << "vvdd vdd 0 " << number(setup.corner.vdd) << "\n"
         << "vvss vss 0 0\n";
    for (const auto& [port, drive] : drives)
        deck << source_name(port) << " " << net_name(port) << " 0 " << drive << "\n";
    deck << "xcell";
    for (const std::string& port : setup.ports)
        deck << " " << net_name(port);
    deck << " " << setup.cell << "\n";
    if (!load_on.empty())
        deck << "cload " << net_name(load_on) << " 0 {load}\n";
    deck << "\n";
}

// The grid points lie on the grid, and the arc's pins are ports.
void check_arc(const DeckSetup& setup, const std::string& pin, const std::string& output,
               const std::vector<std::pair<int, int>>& points, const TableGrid& grid) {
    if (points.empty())
        throw Error(setup.cell + ": an arc deck without grid points");
    for (const auto& [slew, load] : points)
        if (slew < 0 || load < 0 || slew >= static_cast<int>(grid.slews.size()) ||
            load >= static_cast<int>(grid.loads.size()))
            throw Error(setup.cell + ": grid point (" + std::to_string(slew) + ", " + std::to_string(load) +
                        ") lies outside the grid");
    if (std::find(setup.ports.begin(), setup.ports.end(), pin) == setup.ports.end() ||
        std::find(setup.ports.begin(), setup.ports.end(), output) == setup.ports.end())
        throw Error(setup.cell + ": the arc " + pin + " to " + output + " names a pin that is not a port");
}

// The related pin gets its waveform, and every other input its side level.
std::map<std::string, std::string> arc_drives(const DeckSetup& setup, const std::string& pin,
                                              const std::string& output, const std::map<std::string, bool>& side,
                                              const std::string& waveform) {
    std::map<std::string, std::string> drives;
    for (const std::string& port : setup.ports) {
        if (is_supply(port) || port == output)
            continue;
        if (port == pin) {
            drives[port] = waveform;
            continue;
        }
        const auto found = side.find(port);
        if (found == side.end())
            throw Error(setup.cell + ": the arc " + pin + " to " + output + " has no level for input " + port);
        drives[port] = found->second ? number(setup.corner.vdd) : "0";
    }
    return drives;
}

// The loop over grid points, up to the transient of one point. After t1 each point runs the given
// number of pin edges, each followed by the settle time.
// With a settled condition, a point whose output has not settled runs again with four times the settle
// time, at most kSettleRetries times, and the last run stands for the level checks of the reader.
void loop_head(std::ostringstream& deck, const std::vector<std::pair<int, int>>& points, const TableGrid& grid,
               int edges, const std::string& settle, const std::string& first_edge = "100e-12",
               const std::string& settled = "") {
    deck << ".control\n"
         << "set num_threads=1\n"
         << "compose slew_index values";
    for (const auto& point : points)
        deck << " " << point.first;
    deck << "\ncompose load_index values";
    for (const auto& point : points)
        deck << " " << point.second;
    deck << "\ncompose slews values";
    for (const auto& point : points)
        deck << " " << number(grid.slews.at(point.first) * 1e-9);
    deck << "\ncompose loads values";
    for (const auto& point : points)
        deck << " " << number(grid.loads.at(point.second) * 1e-12);
    deck << "\nsetplot const\n"
         << "let k = 0\n"
         << "while k < " << points.size() << "\n"
         << "  let slew = slews[k]\n"
         << "  let load = loads[k]\n"
         << "  let ramp = slew / 0.6\n"
         << "  let settle = " << settle << "\n"
         << "  let t1 = " << first_edge << "\n"
         << "  let i = slew_index[k]\n"
         << "  let j = load_index[k]\n";
    const std::string indent = settled.empty() ? "  " : "    ";
    if (!settled.empty())
        deck << "  let tries = 0\n"
             << "  let settling = 1\n"
             << "  while settling & (tries le " << kSettleRetries << ")\n";
    deck << indent << "let t2 = t1 + ramp + settle\n"
         << indent << "let tstop = " << (edges == 2 ? "t2 + ramp + settle" : "t2") << "\n"
         << indent << "let step = (20e-12 + 1e3 * load) / 10\n"
         << indent << "if ramp / 10 < step\n"
         << indent << "  let step = ramp / 10\n"
         << indent << "end\n"
         << indent << "if step > 10e-12\n"
         << indent << "  let step = 10e-12\n"
         << indent << "end\n"
         << indent << "if step < 1e-12\n"
         << indent << "  let step = 1e-12\n"
         << indent << "end\n"
         << indent << "alterparam t1 = $&t1\n"
         << indent << "alterparam ramp = $&ramp\n"
         << indent << "alterparam t2 = $&t2\n"
         << indent << "alterparam load = $&load\n"
         << indent << "reset\n"
         << indent << "tran $&step $&tstop 0 $&step\n";
    if (settled.empty())
        return;
    // The flag that ends the loop is set in the transient's plot, which stays current for the measures.
    // The count in the loop's own condition also ends it where a failed run leaves the flag unreadable.
    // Comparisons are written lt and ge, because < and > redirect output in ngspice's control language.
    deck << "    let settle_last = tstop - step\n"
         << "    " << settled << "\n"
         << "    if settle_ok | (tries ge " << kSettleRetries << ")\n"
         << "      let settling = 0\n"
         << "    else\n"
         << "      destroy all\n"
         << "      setplot const\n"
         << "      let settle = settle * 4\n"
         << "      echo \"settle again $&i $&j\"\n"
         << "      let tries = tries + 1\n"
         << "    end\n"
         << "  end\n";
}

void loop_tail(std::ostringstream& deck) {
    deck << "  destroy all\n"
         << "  setplot const\n"
         << "  let k = k + 1\n"
         << "end\n"
         << ".endc\n"
         << ".end\n";
}

// The pin's waveform from one level to the other at t1.
std::string step_waveform(bool rising, double vdd) {
    const std::string from = rising ? "0" : number(vdd), to = rising ? number(vdd) : "0";
    return "pwl(0 " + from + " {t1} " + from + " {t1+ramp} " + to + ")";
}

}  // namespace

std::string mos_section(const std::string& process) {
    static const char* const known[] = {"tt", "ss", "ff", "sf", "fs"};
    if (std::find(std::begin(known), std::end(known), process) == std::end(known))
        throw Error("process corner '" + process + "' is not one of tt, ss, ff, sf and fs");
    return "mos_" + process;
}

std::string net_name(const std::string& port) { return lower_case(port); }

std::string source_name(const std::string& port) { return "vin_" + lower_case(port); }

std::string spiceinit_text(const std::string& pdk_root) {
    const std::string folder = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    return "osdi '" + folder + "psp103.osdi'\nosdi '" + folder + "psp103_nqs.osdi'\n";
}

// ARC DECK
// Each grid point is one transient: the pin ramps up at t1 and down at t2, and each half is long
// enough for the output to settle. The echoed line per point holds, in order: the delay and output
// transition of the first and the second edge, the charge from VDD and through the pin source in
// each half, the length of each half, and the output level at t1, t2 and the end.
std::string arc_deck_text(const DeckSetup& setup, const ArcDeck& arc) {
    const double vdd = setup.corner.vdd;
    check_arc(setup, arc.pin, arc.output, arc.points, arc.grid);
    const std::map<std::string, std::string> drives =
        arc_drives(setup, arc.pin, arc.output, arc.side,
                   "pwl(0 0 {t1} 0 {t1+ramp} " + number(vdd) + " {t2} " + number(vdd) + " {t2+ramp} 0)");

    std::ostringstream deck;
    header(deck, setup, arc.title);
    deck << ".param t1=100p ramp=100p t2=5n load=1f\n";
    instance(deck, setup, drives, arc.output);

    const std::string in = "v(" + net_name(arc.pin) + ")", out = "v(" + net_name(arc.output) + ")";
    const std::string half = number(vdd / 2), low = number(0.2 * vdd), high = number(0.8 * vdd);
    const char* first = arc.positive ? "rise" : "fall";
    const char* second = arc.positive ? "fall" : "rise";
    auto transition = [&](const char* name, const char* edge, int count) {
        const bool rising = std::string(edge) == "rise";
        deck << "  meas tran " << name << " trig " << out << " val=" << (rising ? low : high) << " " << edge << "="
             << count << " targ " << out << " val=" << (rising ? high : low) << " " << edge << "=" << count << "\n";
    };

    // A pass-transistor cell in the cold can take longer than the settle time to swing, so the point
    // runs again with a longer one.
    const std::string middle = number(arc.positive ? vdd : 0), start = number(arc.positive ? 0 : vdd);
    const std::string tolerance = number(0.01 * vdd);
    loop_head(deck, arc.points, arc.grid, 2, "1e-9 + 15e3 * load", "100e-12",
              "meas tran settle_middle find " + out + " at=$&t2\n    meas tran settle_end find " + out +
                  " at=$&settle_last\n    let settle_ok = (abs(settle_middle - " + middle + ") lt " + tolerance +
                  ") & (abs(settle_end - " + start + ") lt " + tolerance + ")");
    deck << "  meas tran delay_first trig " << in << " val=" << half << " rise=1 targ " << out << " val=" << half << " "
         << first << "=1\n"
         << "  meas tran delay_second trig " << in << " val=" << half << " fall=1 targ " << out << " val=" << half
         << " " << second << "=1\n";
    transition("transition_first", first, 1);
    transition("transition_second", second, 1);
    deck << "  meas tran supply_first integ i(vvdd) from=$&t1 to=$&t2\n"
         << "  meas tran supply_second integ i(vvdd) from=$&t2 to=$&tstop\n"
         << "  meas tran pin_first integ i(" << source_name(arc.pin) << ") from=$&t1 to=$&t2\n"
         << "  meas tran pin_second integ i(" << source_name(arc.pin) << ") from=$&t2 to=$&tstop\n"
         << "  meas tran level_start find " << out << " at=$&t1\n"
         << "  meas tran level_middle find " << out << " at=$&t2\n"
         << "  let last = tstop - step\n"
         << "  meas tran level_end find " << out << " at=$&last\n"
         << "  let span_first = t2 - t1\n"
         << "  let span_second = tstop - t2\n"
         << "  echo \"point $&i $&j $&delay_first $&transition_first $&delay_second $&transition_second "
            "$&supply_first $&supply_second $&pin_first $&pin_second $&span_first $&span_second "
            "$&level_start $&level_middle $&level_end\"\n";
    loop_tail(deck);
    return deck.str();
}

// ENABLE DECK
// The driver first drives the output to its level, is turned off at 0.1 ns, and a switch pulls the
// output to the other rail from 0.2 to 1.7 ns. The pin turns the driver on again at t1 = 2 ns. The
// inner nodes of the output stacks then hold the charge that a driver parked on a bus holds, where
// a start from .ic alone leaves them nearer the output's rail and the first edge faster. The echoed
// line per point holds the delay and transition of that edge, the charge from VDD and through the
// pin source after t1, the length of that window, and the output level at t1 and at the end.
std::string enable_deck_text(const DeckSetup& setup, const ThreeStateDeck& arc) {
    const double vdd = setup.corner.vdd;
    check_arc(setup, arc.pin, arc.output, arc.points, arc.grid);
    const std::string on = arc.enable_rising ? number(vdd) : "0", off = arc.enable_rising ? "0" : number(vdd);
    const std::string waveform =
        "pwl(0 " + on + " 100p " + on + " 120p " + off + " {t1} " + off + " {t1+ramp} " + on + ")";
    const std::map<std::string, std::string> drives = arc_drives(setup, arc.pin, arc.output, arc.side, waveform);

    std::ostringstream deck;
    header(deck, setup, arc.title);
    deck << ".param t1=2n ramp=100p t2=5n load=1f\n";
    instance(deck, setup, drives, arc.output);
    const std::string output = net_name(arc.output), other = arc.level ? "0" : number(vdd);
    deck << "vpark park 0 " << other << "\n"
         << "vparking parking 0 pwl(0 0 200p 0 210p 1 1.7n 1 1.71n 0)\n"
         << "spark " << output << " park parking 0 parking_switch\n"
         << ".model parking_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12\n"
         << ".ic v(" << output << ")=" << other << "\n\n";

    const std::string in = "v(" + net_name(arc.pin) + ")", out = "v(" + net_name(arc.output) + ")";
    const char* pin_edge = arc.enable_rising ? "rise" : "fall";
    const char* edge = arc.level ? "rise" : "fall";
    const std::string from = number((arc.level ? 0.2 : 0.8) * vdd), to = number((arc.level ? 0.8 : 0.2) * vdd);
    loop_head(deck, arc.points, arc.grid, 1, "1e-9 + 15e3 * load", "2e-9");
    // The output has already moved during the preconditioning, so the measures start at 1.8 ns.
    deck << "  meas tran delay trig " << in << " val=" << number(vdd / 2) << " " << pin_edge << "=1 td=1.8e-9 targ "
         << out << " val=" << number(vdd / 2) << " " << edge << "=1 td=1.8e-9\n"
         << "  meas tran transition trig " << out << " val=" << from << " " << edge << "=1 td=1.8e-9 targ " << out
         << " val=" << to << " " << edge << "=1 td=1.8e-9\n"
         << "  meas tran supply integ i(vvdd) from=$&t1 to=$&tstop\n"
         << "  meas tran pin integ i(" << source_name(arc.pin) << ") from=$&t1 to=$&tstop\n"
         << "  meas tran level_start find " << out << " at=$&t1\n"
         << "  let last = tstop - step\n"
         << "  meas tran level_end find " << out << " at=$&last\n"
         << "  let span = tstop - t1\n"
         << "  echo \"point $&i $&j $&delay $&transition $&supply $&pin $&span $&level_start $&level_end\"\n";
    loop_tail(deck);
    return deck.str();
}

// DISABLE DECK
// The output is held at VDD/2 by a source, so the driver carries its full current until the pin
// turns it off at t1. The delay ends where that current has fallen to a tenth of its value at t1,
// and the transition is its fall from nine tenths to one tenth. The held output makes both figures
// independent of the load, so only the points' slews matter. The echoed line per point holds the
// delay, the transition, the current at t1 and at the end, and the charge through the pin source
// after t1.
std::string disable_deck_text(const DeckSetup& setup, const ThreeStateDeck& arc) {
    const double vdd = setup.corner.vdd;
    check_arc(setup, arc.pin, arc.output, arc.points, arc.grid);
    const std::map<std::string, std::string> drives =
        arc_drives(setup, arc.pin, arc.output, arc.side, step_waveform(!arc.enable_rising, vdd));

    std::ostringstream deck;
    header(deck, setup, arc.title);
    deck << ".param t1=100p ramp=100p t2=5n load=1f\n";
    instance(deck, setup, drives, "");
    deck << "vhold " << net_name(arc.output) << " 0 " << number(vdd / 2) << "\n\n";

    const char* pin_edge = arc.enable_rising ? "fall" : "rise";
    loop_head(deck, arc.points, arc.grid, 1, "1e-9");
    deck << "  meas tran on_current find i(vhold) at=$&t1\n"
         << "  let target = 0.1 * on_current\n"
         << "  meas tran delay trig v(" << net_name(arc.pin) << ") val=" << number(vdd / 2) << " " << pin_edge
         << "=1 targ i(vhold) val=$&target cross=1\n"
         << "  let start = 0.9 * on_current\n"
         << "  meas tran transition trig i(vhold) val=$&start cross=1 targ i(vhold) val=$&target cross=1\n"
         << "  let last = tstop - step\n"
         << "  meas tran off_current find i(vhold) at=$&last\n"
         << "  meas tran pin integ i(" << source_name(arc.pin) << ") from=$&t1 to=$&tstop\n"
         << "  echo \"point $&i $&j $&delay $&transition $&on_current $&off_current $&pin\"\n";
    loop_tail(deck);
    return deck.str();
}

// OUTPUT CAPACITANCE DECK
// The output is driven up and down by a source while the driver is off, once in each off state.
// The echoed line per state holds the charge through that source on the rising and the falling ramp.
std::string output_capacitance_deck_text(const DeckSetup& setup, const std::string& output,
                                         const std::vector<std::map<std::string, bool>>& off_states) {
    const double vdd = setup.corner.vdd;
    if (off_states.empty())
        throw Error(setup.cell + ": output " + output + " has no state in which its driver is off");
    if (std::find(setup.ports.begin(), setup.ports.end(), output) == setup.ports.end())
        throw Error(setup.cell + ": output " + output + " is not a port");
    std::map<std::string, std::string> drives;
    for (const auto& [pin, value] : off_states.front()) {
        if (std::find(setup.ports.begin(), setup.ports.end(), pin) == setup.ports.end())
            throw Error(setup.cell + ": an off state names " + pin + ", which is not a port");
        drives[pin] = "0";
    }
    drives[output] = "pwl(0 0 1n 0 1.2n " + number(vdd) + " 5n " + number(vdd) + " 5.2n 0)";

    std::ostringstream deck;
    header(deck, setup, setup.cell + " " + output + " with the driver off, " + setup.corner.name);
    instance(deck, setup, drives, "");
    deck << ".control\n"
         << "set num_threads=1\n";
    for (std::size_t k = 0; k < off_states.size(); ++k) {
        for (const auto& [pin, value] : off_states[k]) {
            if (!drives.count(pin) || pin == output)
                throw Error(setup.cell + ": the off states of " + output + " name different inputs");
            deck << "alter " << source_name(pin) << " dc = " << (value ? number(vdd) : "0") << "\n";
        }
        deck << "tran 2p 9n 0 2p\n"
             << "meas tran charge_rise integ i(" << source_name(output) << ") from=1n to=5n\n"
             << "meas tran charge_fall integ i(" << source_name(output) << ") from=5n to=9n\n"
             << "echo \"state " << k << " $&charge_rise $&charge_fall\"\n"
             << "destroy all\n";
    }
    deck << ".endc\n"
         << ".end\n";
    return deck.str();
}

// LEAKAGE DECK
// One operating point per input state. The echoed power is what every source delivers, in W.
std::string leakage_deck_text(const DeckSetup& setup, const std::vector<std::map<std::string, bool>>& states) {
    const double vdd = setup.corner.vdd;
    std::map<std::string, std::string> drives;
    std::vector<std::string> inputs;
    if (!states.empty())
        for (const auto& [pin, value] : states.front()) {
            if (std::find(setup.ports.begin(), setup.ports.end(), pin) == setup.ports.end())
                throw Error(setup.cell + ": leakage state names " + pin + ", which is not a port");
            drives[pin] = "0";
            inputs.push_back(pin);
        }

    std::ostringstream deck;
    header(deck, setup, setup.cell + " leakage, " + setup.corner.name);
    instance(deck, setup, drives, "");

    std::string power = number(vdd) + " * i(vvdd)";
    for (const std::string& pin : inputs)
        power += " + v(" + net_name(pin) + ") * i(" + source_name(pin) + ")";

    deck << ".control\n"
         << "set num_threads=1\n";
    const std::size_t count = states.empty() ? 1 : states.size();
    for (std::size_t k = 0; k < count; ++k) {
        if (!states.empty())
            for (const auto& [pin, value] : states[k]) {
                if (!drives.count(pin))
                    throw Error(setup.cell + ": leakage states name different inputs");
                deck << "alter " << source_name(pin) << " dc = " << (value ? number(vdd) : "0") << "\n";
            }
        deck << "op\n"
             << "let power = -(" << power << ")\n"
             << "echo \"state " << k << " $&power\"\n"
             << "destroy all\n";
    }
    deck << ".endc\n"
         << ".end\n";
    return deck.str();
}

}  // namespace culvert
