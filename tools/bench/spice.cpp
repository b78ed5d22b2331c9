#include "spice.hpp"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <regex>
#include <sstream>
#include <vector>

namespace bench {

namespace {

constexpr double chain_settle = 40e-9;
constexpr double chain_fref = 40e6;

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw Error(std::string("environment variable ") + name + " is not set");
    return value;
}

}

Setting read_setting()
{
    Setting setting;
    char here[4096];
    if (!getcwd(here, sizeof here))
        throw Error("cannot read the working directory");
    setting.root = here;

    // ngspice runs in the run folder, so every path is made absolute
    auto absolute = [&](const std::string& path) { return path.front() == '/' ? path : setting.root + "/" + path; };
    setting.corner = environment("SIGNOFF_CORNER");
    setting.vdd = std::stod(environment("SIGNOFF_VDD"));
    setting.temp = std::stod(environment("SIGNOFF_TEMP"));
    setting.dir = absolute(environment("SIGNOFF_DIR"));
    setting.header = absolute(environment("SIGNOFF_HEADER"));
    setting.netlist = absolute(environment("SIGNOFF_NETLIST"));
    setting.kit_cells = environment("PDK_ROOT") + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
    return setting;
}

void note(const std::string& program, const std::string& text)
{
    std::cerr << program << ": " << text << "\n";
}

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw Error(path + ": cannot write");
}

namespace {

// one ngspice -b run of NAME.sp in the run folder, its CPU seconds and whether it exited cleanly
double run_once(const Setting& setting, const std::string& deck, const std::string& log, bool& clean)
{
    pid_t child = fork();
    if (child < 0)
        throw Error("fork failed");
    if (child == 0) {
        int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0 || chdir(setting.dir.c_str()) != 0)
            _exit(127);
        dup2(out, 1);
        dup2(out, 2);
        execlp("ngspice", "ngspice", "-b", deck.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }

    int status = 0;
    rusage usage{};
    if (wait4(child, &status, 0, &usage) < 0)
        throw Error("wait for ngspice failed");
    clean = WIFEXITED(status) && WEXITSTATUS(status) == 0;
    return double(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}

bool operating_point_failed(const std::string& log)
{
    return log.find("operating point could not be simulated") != std::string::npos;
}

std::string with_options(const std::string& deck, const std::string& options)
{
    static const std::regex control(R"((^|\n)\.(control|end)\b)", std::regex::icase);
    std::smatch match;
    if (!std::regex_search(deck, match, control))
        throw Error("the deck has neither .control nor .end, so no options line can be placed");
    std::size_t at = std::size_t(match.position(0)) + match[1].length();
    return deck.substr(0, at) + options + "\n" + deck.substr(at);
}

double run_ngspice(const Setting& setting, const std::string& name, bool read_faults)
{
    std::string deck = name + ".sp", log = setting.dir + "/" + name + ".log";
    bool clean = false;
    double cpu = run_once(setting, deck, log, clean);

    if (!read_faults) {
        if (!clean)
            throw Error("ngspice failed on " + deck + ", see " + log);
        note("ngspice", deck + " took " + fixed(cpu, 1) + " CPU seconds");
        return cpu;
    }

    // Some kit devices at -40 C turn a failed direct iteration into NaNs that defeat every later
    // step, so a run with no operating point is repeated once with dynamic gmin stepping alone.
    const std::string gmin = ".options noopiter gminsteps=1";
    std::string output = read_text(log);
    if (operating_point_failed(output)) {
        std::string text = read_text(setting.dir + "/" + deck);
        if (text.find(gmin) == std::string::npos) {
            note("ngspice", deck + " found no operating point in " + fixed(cpu, 1) + " CPU seconds, so it runs again with dynamic gmin stepping");
            write_text(setting.dir + "/" + deck, with_options(text, gmin));
            cpu += run_once(setting, deck, log, clean);
            output = read_text(log);
        }
    }
    if (!clean)
        throw Error("ngspice failed on " + deck + ", see " + log);

    // ngspice keeps going after many faults, so its log is read as well
    static const std::regex fault(R"(^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|)"
                                  R"(Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|)"
                                  R"(Unable to open input file|^Too (few|many) parameters for subcircuit|mash_cosim: )");
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line))
        if (std::regex_search(line, fault))
            throw Error(log + ": " + line);
    note("ngspice", deck + " took " + fixed(cpu, 1) + " CPU seconds");
    return cpu;
}

bool whole_number(const std::string& text, double& number)
{
    std::size_t used = 0;
    try {
        number = std::stod(text, &used);
    } catch (const std::exception&) {
        return false;
    }
    return used == text.size() && std::isfinite(number);
}

std::vector<std::pair<std::string, double>> final_nodes(const std::string& path, const std::vector<std::string>& prefixes)
{
    measure::Raw raw = measure::read_raw(path);
    if (raw.points.empty())
        throw Error(path + ": no points");
    const std::vector<double>& last = raw.points.back();
    std::vector<std::pair<std::string, double>> nodes;
    for (std::size_t k = 0; k < raw.names.size(); ++k) {
        const std::string& name = raw.names[k];
        if (name.size() < 4 || name.rfind("v(", 0) != 0 || name.back() != ')' || name.find('#') != std::string::npos)
            continue;
        std::string node = name.substr(2, name.size() - 3);
        for (const std::string& prefix : prefixes)
            if (node.rfind(prefix, 0) == 0) {
                nodes.push_back({node, last[k]});
                break;
            }
    }
    return nodes;
}

std::vector<std::pair<std::string, double>> initial_solution(const std::string& path)
{
    std::istringstream lines(read_text(path));
    std::string line;
    while (std::getline(lines, line) && line.rfind("Initial Transient Solution", 0) != 0) {
    }
    while (std::getline(lines, line) && line.rfind("Node", 0) != 0) {
    }
    if (!lines || !std::getline(lines, line) || line.rfind("----", 0) != 0)
        throw Error(path + ": no initial transient solution");

    // the table ends at the first line that is not a name and one number
    std::vector<std::pair<std::string, double>> nodes;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string node, value, rest;
        if (!(words >> node >> value) || words >> rest)
            break;
        double parsed = 0;
        if (!whole_number(value, parsed))
            throw Error(path + ": a garbled value in the initial transient solution: " + line);
        if (node.find('#') == std::string::npos)
            nodes.push_back({node, parsed});
    }
    if (nodes.empty())
        throw Error(path + ": an empty initial transient solution");
    return nodes;
}

std::string initial_conditions(const std::vector<std::pair<std::string, double>>& nodes, const std::string& card)
{
    std::ostringstream text;
    text << std::setprecision(9) << card;
    int column = 0;
    for (const auto& [node, value] : nodes) {
        if (column == 4) {
            text << "\n+";
            column = 0;
        }
        text << " v(" << node << ")=" << value;
        ++column;
    }
    return text.str() + "\n";
}

double window_low(double vdd)
{
    return vdd * 7 / 24;
}

double window_high(double vdd)
{
    return vdd * 17 / 24;
}

std::string includes(const Setting& setting, bool top)
{
    std::string text = ".include \"" + setting.header + "\"\n.include \"" + setting.netlist + "\"\n";
    if (top)
        text += ".include \"" + setting.root + "/circuits/poptile.sp\"\n";
    // signoff adds no kit cells to a command's netlist. A cell defined twice keeps its first definition.
    text += ".include \"" + setting.kit_cells + "\"\n";
    return text;
}

std::string reference_source(double delay, double fref)
{
    std::ostringstream text;
    text << "vref ref_source 0 pulse(0 {vdd} " << delay << " 100p 100p " << 0.5 / fref - 100e-12 << " " << 1 / fref << ")\n"
         << "rref ref_source ref_gate 100\n"
         << "xref ref_clk ref_gate vbench 0 sg13g2_buf_1\n";
    return text.str();
}

std::string held(const std::string& node, bool high)
{
    return "v" + node + " " + node + "_level 0 dc " + (high ? "{vdd}" : "0") + "\nr" + node + " " + node + "_level " + node + " 1k\n";
}

std::string code(const std::string& prefix, int value, int bits)
{
    std::string text;
    for (int bit = 0; bit < bits; ++bit)
        text += held(prefix + std::to_string(bit), (value >> bit) & 1);
    return text;
}

std::string chain_wire_loads(const Setting& setting)
{
    static const std::regex load(R"(^(cw_\w+)\s+(ivtoi|ictl|vrail|ring_out|clk_pre|clk_ret|pout|mc|icpref|vctrl)\s+vss\s+(\S+))",
                                 std::regex::icase);
    std::istringstream lines(read_text(setting.root + "/circuits/poptile.sp"));
    std::string line, text;
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_search(line, match, load))
            text += match[1].str() + " " + match[2].str() + " 0 " + match[3].str() + "\n";
    return text;
}

std::string chain_blocks(const Setting& setting, bool pump_input)
{
    std::ostringstream text;
    text << "xbias vdd 0 ref_clk pll_en vrail ivtoi icpref bias\n"
         << "xvtoi vdd 0 vctrl ivtoi ictl pll_en pll_en vtoi\n"
         << "xring vdd 0 ictl band0 band1 band2 ring_out vrail ring\n"
         << "xbuffer vdd 0 ring_out pll_en clk_en clk_out clk_pre clk_ret buffer\n\n"
         << "* next stages\n"
         << "xprescaler vdd 0 clk_pre mc div_en pout prescaler\n"
         << "xretime vdd 0 clk_ret dout clk_div retime\n"
         << held("div_en", true) << held("mc", false) << held("dout", false)
         << (pump_input ? "xpump_input icpref icpref 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u\n" : "")
         << "cload clk_out 0 100f\n"
         << chain_wire_loads(setting) << "\n";
    return text.str();
}

std::string Chain::name(int band, double vctrl)
{
    return "chain_b" + std::to_string(band) + "_" + std::to_string(std::lround(vctrl * 1e5));
}

void Chain::write_deck(int band, double vctrl) const
{
    std::ostringstream deck;
    deck << "poptile ring chain at the " << setting_.corner << " corner and " << fixed(setting_.temp, 0) << " C, band " << band << " at vctrl "
         << fixed(vctrl, 4) << " V\n"
         << includes(setting_, false) << ".temp " << fixed(setting_.temp, 1) << "\n\n"
         << "vsupply vdd 0 {vdd}\nvbench vbench 0 {vdd}\n\n"
         << reference_source(5e-9, chain_fref) << "\n"
         << held("pll_en", true) << held("clk_en", true) << code("band", band, 3) << "\n"
         << "vvctrl vctrl_level 0 dc " << fixed(vctrl, 5) << "\nrvctrl vctrl_level vctrl 10k\n\n"
         << chain_blocks(setting_, true)
         << "* a ring at its dc point may never start, so its tap is held low for the operating point\n"
         << ".ic v(ring_out)=0\n\n"
         << ".control\nsave v(clk_out) v(vrail)\n"
         << "tran 10p " << run_time_ << " 0 20p\n"
         << "wrdata " << name(band, vctrl) << ".txt v(clk_out) v(vrail)\n.endc\n.end\n";
    write_text(setting_.dir + "/" + name(band, vctrl) + ".sp", deck.str());
}

double Chain::frequency(int band, double vctrl)
{
    auto key = std::make_pair(band, int(std::lround(vctrl * 1e5)));
    if (auto found = cache_.find(key); found != cache_.end())
        return found->second;

    write_deck(band, vctrl);
    std::string deck = name(band, vctrl);
    cpu_seconds_ += run_ngspice(setting_, deck);
    std::vector<measure::Trace> traces = measure::read_wrdata(setting_.dir + "/" + deck + ".txt");
    measure::Clock clk = measure::clock(traces.at(0), setting_.vdd / 2, chain_settle, traces.at(0).time.back());
    double f = 1 / clk.period;
    note("chain", "band " + std::to_string(band) + " at " + fixed(vctrl, 4) + " V runs at " + fixed(f / 1e6, 2) + " MHz");
    cache_[key] = f;
    if (traces.size() > 1)
        rails_[key] = measure::mean(traces[1], chain_settle, traces[1].time.back());
    return f;
}

double Chain::rail(int band, double vctrl)
{
    frequency(band, vctrl);
    auto found = rails_.find(std::make_pair(band, int(std::lround(vctrl * 1e5))));
    if (found == rails_.end())
        throw Error("chain: no ring rail recorded for band " + std::to_string(band) + " at " + fixed(vctrl, 4) + " V");
    return found->second;
}

}
