#pragma once

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace sweep {

struct SweepError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline double central_difference(double below, double above, double step)
{
    return (above - below) / (2.0 * step);
}

inline double parse_number(const std::string& token)
{
    if (token.empty())
        throw SweepError("empty number");
    const char* begin = token.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end != begin + token.size() || !std::isfinite(value))
        throw SweepError("not a number: '" + token + "'");
    return value;
}

inline std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// ngspice rewrites progress lines with a carriage return, so both end a line
inline std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::string line;
    for (char c : text) {
        if (c == '\n' || c == '\r') {
            lines.push_back(line);
            line.clear();
        } else {
            line.push_back(c);
        }
    }
    if (!line.empty())
        lines.push_back(line);
    return lines;
}

inline std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

inline bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

inline std::string trim(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t");
    return text.substr(first, last - first + 1);
}

// wrdata with wr_singlescale and wr_vecnames
inline std::vector<std::vector<double>> parse_wrdata(const std::string& text, size_t columns)
{
    std::vector<std::string> lines = split_lines(text);
    if (lines.empty())
        throw SweepError("wrdata file is empty");
    if (split_words(lines[0]).size() != columns)
        throw SweepError("wrdata header does not have " + std::to_string(columns) + " columns: '" + lines[0] + "'");

    std::vector<std::vector<double>> rows;
    for (size_t i = 1; i < lines.size(); i++) {
        if (trim(lines[i]).empty())
            continue;
        std::vector<std::string> words = split_words(lines[i]);
        if (words.size() != columns)
            throw SweepError("wrdata line " + std::to_string(i + 1) + " has " + std::to_string(words.size()) + " columns: '" + lines[i] + "'");
        std::vector<double> row;
        for (const std::string& word : words)
            row.push_back(parse_number(word));
        rows.push_back(row);
    }
    if (rows.empty())
        throw SweepError("wrdata file has no data rows");
    return rows;
}

inline bool is_chatter(const std::string& line, const std::string& title)
{
    static const std::vector<std::string> exact = {
        "Note: No compatibility mode selected!",
        "Note: Simulation executed from .control section",
        "Using SPARSE 1.3 as Direct Linear Solver",
        "Using KLU as Direct Linear Solver",
    };
    static const std::vector<std::string> prefixes = {
        "Doing analysis at TEMP = ",
        "Reference value : ",
        "No. of Data Rows : ",
    };
    std::string text = trim(line);
    if (text.empty() || text == "Circuit: " + title)
        return true;
    for (const std::string& known : exact)
        if (text == known)
            return true;
    for (const std::string& prefix : prefixes)
        if (starts_with(text, prefix))
            return true;
    return false;
}

// a measure line is "name = value" with an optional "targ= t trig= t" tail
inline bool parse_measure_line(const std::string& line, std::string& name, double& value)
{
    std::vector<std::string> words = split_words(line);
    if (words.size() < 3 || words[1] != "=")
        return false;
    name = lower(words[0]);
    value = parse_number(words[2]);
    if (words.size() == 3)
        return true;
    if (words.size() != 7 || words[3] != "targ=" || words[5] != "trig=")
        throw SweepError("garbled measure line: '" + line + "'");
    parse_number(words[4]);
    parse_number(words[6]);
    return true;
}

// every stdout line must be known chatter or a wanted measure, and stderr must be empty.
inline std::map<std::string, double> parse_log(const std::string& out, const std::string& err,
                                               const std::string& title,
                                               const std::vector<std::string>& measures)
{
    for (const std::string& line : split_lines(err))
        if (!trim(line).empty())
            throw SweepError("ngspice stderr: '" + trim(line) + "'");

    std::set<std::string> wanted;
    for (const std::string& measure : measures)
        wanted.insert(lower(measure));

    std::map<std::string, double> values;
    for (const std::string& line : split_lines(out)) {
        if (is_chatter(line, title))
            continue;
        std::string name;
        double value = 0.0;
        if (!parse_measure_line(line, name, value) || !wanted.count(name))
            throw SweepError("unparsed ngspice line: '" + trim(line) + "'");
        if (values.count(name))
            throw SweepError("measure printed twice: " + name);
        values[name] = value;
    }

    for (const std::string& name : wanted)
        if (!values.count(name))
            throw SweepError("missing measure: " + name);
    return values;
}

}
