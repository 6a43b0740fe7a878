// Shipped Liberty reader
#include "liberty/reader.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>

namespace spare {

const std::string* LibertyGroup::attribute(const std::string& name) const {
    for (const auto& [key, value] : simple)
        if (key == name) return &value;
    return nullptr;
}

const std::vector<std::string>* LibertyGroup::complexAttribute(const std::string& name) const {
    for (const auto& [key, values] : complex)
        if (key == name) return &values;
    return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& kind) const {
    std::vector<const LibertyGroup*> found;
    for (const auto& group : groups)
        if (group.type == kind) found.push_back(&group);
    return found;
}

const LibertyGroup* LibertyGroup::child(const std::string& kind, const std::string& arg) const {
    for (const auto& group : groups)
        if (group.type == kind && !group.args.empty() && group.args.front() == arg) return &group;
    return nullptr;
}

namespace {

bool isNameChar(char c) {
    return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_' ||
           c == '.';
}

// Bare words end at punctuation. Inside an argument list a colon can belong to a bus range (A[7:0]).
bool isBareChar(char c, bool argument) {
    switch (c) {
        case ' ': case '\t': case '\r': case '\n': case ';': case ',':
        case '(': case ')': case '{': case '}': case '"': case '\\':
            return false;
        case ':':
            return argument;
        default:
            return c != '\0';
    }
}

std::string quoted(char c) {
    if (c == '\n') return "end of line";
    if (c < ' ' || c > '~') {
        char text[16];
        std::snprintf(text, sizeof text, "byte 0x%02x", static_cast<unsigned char>(c));
        return text;
    }
    return std::string("'") + c + "'";
}

class Parser {
public:
    Parser(const std::string& text, const std::string& name, const std::vector<std::string>& keepCells)
        : at_(text.data()), end_(text.data() + text.size()), name_(name),
          keep_(keepCells.begin(), keepCells.end()) {}

    LibertyGroup file() {
        skipSpace();
        if (at_ == end_) fail(line_, "no library group in the file");
        std::string type = name("a group");
        int line = line_;
        skipSpace();
        if (peek() != '(') fail(line_, "expected '(' after '" + type + "' at the top level");
        LibertyGroup top;
        top.type = type;
        top.line = line;
        top.args = arguments();
        skipSpace();
        if (peek() != '{') fail(line_, "expected '{' to open group " + type);
        ++at_;
        body(top, 0);

        skipSpace();
        if (at_ != end_) {
            if (peek() == '}') fail(line_, "unbalanced '}' after the end of group " + top.type);
            fail(line_, "unexpected text after the end of group " + top.type);
        }
        return top;
    }

private:
    const char* at_;
    const char* end_;
    std::string name_;
    std::set<std::string> keep_;
    int line_ = 1;

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw LibertyError(name_ + ":" + std::to_string(line) + ": " + what);
    }

    char peek() const { return at_ < end_ ? *at_ : '\0'; }

    // Skip blanks, comments and backslash continuations
    void skipSpace() {
        while (at_ < end_) {
            char c = *at_;
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') {
                ++at_;
            } else if (c == '/' && at_ + 1 < end_ && at_[1] == '*') {
                comment();
            } else if (c == '\\') {
                continuation();
            } else {
                return;
            }
        }
    }

    void comment() {
        int start = line_;
        at_ += 2;
        while (at_ < end_) {
            if (*at_ == '\n') {
                ++line_;
            } else if (*at_ == '*' && at_ + 1 < end_ && at_[1] == '/') {
                at_ += 2;
                return;
            }
            ++at_;
        }
        fail(start, "unterminated comment");
    }

    void continuation() {
        const char* next = at_ + 1;
        while (next < end_ && (*next == ' ' || *next == '\t' || *next == '\r')) ++next;
        if (next == end_ || *next != '\n') fail(line_, "stray backslash not followed by end of line");
        at_ = next + 1;
        ++line_;
    }

    std::string name(const char* what) {
        const char* start = at_;
        while (at_ < end_ && isNameChar(*at_)) ++at_;
        if (at_ == start) fail(line_, std::string("expected ") + what + ", found " + quoted(peek()));
        return std::string(start, at_);
    }

    std::string string() {
        int start = line_;
        ++at_;
        std::string text;
        const char* piece = at_;
        while (true) {
            if (at_ == end_) fail(start, "unterminated string");
            char c = *at_;
            if (c == '"') {
                text.append(piece, at_);
                ++at_;
                return text;
            }
            if (c == '\n') fail(start, "unterminated string (end of line inside quotes)");

            // Drop a backslash continuation inside quotes
            if (c == '\\') {
                const char* next = at_ + 1;
                while (next < end_ && (*next == ' ' || *next == '\t' || *next == '\r')) ++next;
                if (next < end_ && *next == '\n') {
                    text.append(piece, at_);
                    at_ = next + 1;
                    piece = at_;
                    ++line_;
                    continue;
                }
            }
            ++at_;
        }
    }

    std::string value(const std::string& owner, bool argument) {
        if (peek() == '"') return string();
        const char* start = at_;
        while (at_ < end_ && isBareChar(*at_, argument)) ++at_;
        if (at_ == start) fail(line_, "expected a value for " + owner + ", found " + quoted(peek()));
        return std::string(start, at_);
    }

    std::vector<std::string> arguments() {
        int start = line_;
        ++at_;
        std::vector<std::string> args;
        skipSpace();
        if (peek() == ')') {
            ++at_;
            return args;
        }
        while (true) {
            skipSpace();
            if (at_ == end_) fail(start, "unterminated argument list");
            args.push_back(value("an argument list", true));
            skipSpace();
            char c = peek();
            if (c == ',') {
                ++at_;
            } else if (c == ')') {
                ++at_;
                return args;
            } else if (at_ == end_) {
                fail(start, "unterminated argument list");
            } else {
                fail(line_, "expected ',' or ')' in argument list, found " + quoted(c));
            }
        }
    }

    void semicolon(const std::string& statement, int line) {
        skipSpace();
        if (peek() != ';') fail(line, "missing ';' after " + statement);
        ++at_;
    }

    void body(LibertyGroup& group, int depth) {
        while (true) {
            skipSpace();
            if (at_ == end_)
                fail(group.line, "unbalanced braces: group " + group.type + " is not closed before the end of the file");
            if (*at_ == '}') {
                ++at_;
                return;
            }
            if (*at_ == ';') {
                ++at_;
                continue;
            }

            int line = line_;
            std::string key = name("an attribute or group name");
            skipSpace();
            char c = peek();

            // Read a simple attribute
            if (c == ':') {
                ++at_;
                skipSpace();
                std::string text = value("attribute " + key, false);
                semicolon("attribute " + key, line);
                group.simple.emplace_back(std::move(key), std::move(text));
                continue;
            }
            if (c != '(') fail(line, "expected ':' or '(' after '" + key + "', found " + quoted(c));

            std::vector<std::string> args = arguments();
            skipSpace();

            // Read a complex attribute
            if (peek() != '{') {
                semicolon(key + "(...)", line);
                group.complex.emplace_back(std::move(key), std::move(args));
                continue;
            }

            // Read a group, or pass over a cell outside keepCells
            ++at_;
            if (depth == 0 && key == "cell" && !keep_.empty() && (args.empty() || !keep_.count(args.front()))) {
                skipGroup(line, key);
                continue;
            }
            LibertyGroup inner;
            inner.type = std::move(key);
            inner.args = std::move(args);
            inner.line = line;
            body(inner, depth + 1);
            group.groups.push_back(std::move(inner));
        }
    }

    // Pass over a group body, still checking braces, strings and comments
    void skipGroup(int start, const std::string& type) {
        int depth = 1;
        while (at_ < end_) {
            char c = *at_;
            switch (c) {
                case '\n':
                    ++line_;
                    ++at_;
                    break;
                case '{':
                    ++depth;
                    ++at_;
                    break;
                case '}':
                    ++at_;
                    if (--depth == 0) return;
                    break;
                case '"':
                    string();
                    break;
                case '/':
                    if (at_ + 1 < end_ && at_[1] == '*')
                        comment();
                    else
                        ++at_;
                    break;
                default:
                    ++at_;
            }
        }
        fail(start, "unbalanced braces: group " + type + " is not closed before the end of the file");
    }
};

std::string readFile(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw LibertyError(path + ": cannot open Liberty file: " + std::strerror(errno));
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw LibertyError(path + ": read error");
    return text.str();
}

double number(const std::string& text, const std::string& where) {
    const char* start = text.c_str();
    while (*start == ' ' || *start == '\t') ++start;
    char* stop = nullptr;
    errno = 0;
    double value = std::strtod(start, &stop);
    while (stop && (*stop == ' ' || *stop == '\t')) ++stop;
    if (stop == start || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
        throw LibertyError(where + ": '" + text + "' is not a number");
    return value;
}

std::string at(const std::string& path, const LibertyGroup& group) {
    return path + ":" + std::to_string(group.line);
}

// Whether a related_pin list names the pin
bool names(const std::string* relatedPins, const std::string& pin) {
    if (!relatedPins) return false;
    std::istringstream list(*relatedPins);
    std::string name;
    while (list >> name)
        if (name == pin) return true;
    return false;
}

std::vector<double> listAt(const LibertyGroup& group, const std::string& attribute, const std::string& path) {
    const auto* values = group.complexAttribute(attribute);
    if (!values) throw LibertyError(at(path, group) + ": group " + group.type + " has no " + attribute);
    if (values->size() != 1)
        throw LibertyError(at(path, group) + ": " + attribute + " of group " + group.type +
                           " must be one quoted list, found " + std::to_string(values->size()) + " arguments");
    try {
        return numberList(values->front());
    } catch (const LibertyError& error) {
        throw LibertyError(at(path, group) + ": " + attribute + " of group " + group.type + ": " + error.what());
    }
}

}  // namespace

LibertyGroup parseLibertyText(const std::string& text, const std::string& name,
                              const std::vector<std::string>& keepCells) {
    return Parser(text, name, keepCells).file();
}

LibertyGroup parseLiberty(const std::string& path, const std::vector<std::string>& keepCells) {
    return parseLibertyText(readFile(path), path, keepCells);
}

std::vector<double> numberList(const std::string& text) {
    std::vector<double> numbers;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = text.find(',', start);
        std::string piece = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        if (piece.find_first_not_of(" \t") == std::string::npos)
            throw LibertyError("empty entry in number list \"" + text + "\"");
        numbers.push_back(number(piece, "number list \"" + text + "\""));
        if (comma == std::string::npos) return numbers;
        start = comma + 1;
    }
}

ShippedLibrary ShippedLibrary::read(const std::string& path, const std::vector<std::string>& cells) {
    ShippedLibrary shipped;
    shipped.path_ = path;
    shipped.library_ = parseLiberty(path, cells);
    if (shipped.library_.type != "library")
        throw LibertyError(at(path, shipped.library_) + ": top group is " + shipped.library_.type +
                           ", not library");
    if (shipped.library_.args.size() != 1)
        throw LibertyError(at(path, shipped.library_) + ": library group needs exactly one name");
    for (const auto& cell : cells) shipped.cell(cell);
    return shipped;
}

std::string ShippedLibrary::name() const {
    return library_.args.front();
}

const std::string& ShippedLibrary::require(const std::string& attribute) const {
    const std::string* value = library_.attribute(attribute);
    if (!value) throw LibertyError(path_ + ": library " + name() + " has no attribute " + attribute);
    return *value;
}

const LibertyGroup& ShippedLibrary::cell(const std::string& name) const {
    const LibertyGroup* found = library_.child("cell", name);
    if (!found) throw LibertyError(path_ + ": no cell " + name + " in the library");
    return *found;
}

Thresholds ShippedLibrary::thresholds() const {
    auto fraction = [&](const std::string& attribute) {
        double percent = number(require(attribute), path_ + ": " + attribute);
        if (percent < 0 || percent > 100)
            throw LibertyError(path_ + ": " + attribute + " is " + require(attribute) + ", outside 0 to 100");
        return percent / 100;
    };

    Thresholds thresholds;
    thresholds.input_rise = fraction("input_threshold_pct_rise");
    thresholds.input_fall = fraction("input_threshold_pct_fall");
    thresholds.output_rise = fraction("output_threshold_pct_rise");
    thresholds.output_fall = fraction("output_threshold_pct_fall");
    thresholds.slew_lower_rise = fraction("slew_lower_threshold_pct_rise");
    thresholds.slew_upper_rise = fraction("slew_upper_threshold_pct_rise");
    thresholds.slew_lower_fall = fraction("slew_lower_threshold_pct_fall");
    thresholds.slew_upper_fall = fraction("slew_upper_threshold_pct_fall");
    thresholds.slew_derate = number(require("slew_derate_from_library"), path_ + ": slew_derate_from_library");
    if (thresholds.slew_lower_rise >= thresholds.slew_upper_rise ||
        thresholds.slew_lower_fall >= thresholds.slew_upper_fall)
        throw LibertyError(path_ + ": slew lower threshold is not below the upper threshold");
    if (thresholds.slew_derate <= 0) throw LibertyError(path_ + ": slew_derate_from_library is not positive");
    return thresholds;
}

DriverWaveform ShippedLibrary::driverWaveform() const {
    auto groups = library_.children("normalized_driver_waveform");
    if (groups.empty()) throw LibertyError(path_ + ": library " + name() + " has no normalized_driver_waveform group");
    const LibertyGroup& group = *groups.front();

    DriverWaveform waveform;
    waveform.slews = listAt(group, "index_1", path_);
    waveform.voltages = listAt(group, "index_2", path_);
    const auto* rows = group.complexAttribute("values");
    if (!rows) throw LibertyError(at(path_, group) + ": normalized_driver_waveform has no values");
    if (rows->size() != waveform.slews.size())
        throw LibertyError(at(path_, group) + ": normalized_driver_waveform has " + std::to_string(rows->size()) +
                           " values rows for " + std::to_string(waveform.slews.size()) + " index_1 slews");
    for (std::size_t row = 0; row < rows->size(); ++row) {
        std::vector<double> times;
        try {
            times = numberList((*rows)[row]);
        } catch (const LibertyError& error) {
            throw LibertyError(at(path_, group) + ": normalized_driver_waveform values row " +
                               std::to_string(row + 1) + ": " + error.what());
        }
        if (times.size() != waveform.voltages.size())
            throw LibertyError(at(path_, group) + ": normalized_driver_waveform values row " +
                               std::to_string(row + 1) + " has " + std::to_string(times.size()) + " entries for " +
                               std::to_string(waveform.voltages.size()) + " index_2 voltages");
        waveform.times.push_back(std::move(times));
    }
    return waveform;
}

double ShippedLibrary::defaultMaxTransition() const {
    return number(require("default_max_transition"), path_ + ": default_max_transition");
}

Grid ShippedLibrary::timingGrid(const std::string& cellName, const std::string& pinName,
                                const std::string& related) const {
    const std::string arc = "cell " + cellName + " arc " + related + " -> " + pinName;
    const LibertyGroup& group = pin(cellName, pinName, arc);

    // Find the timing group of the related pin
    const LibertyGroup* timing = nullptr;
    for (const LibertyGroup* candidate : group.children("timing"))
        if (names(candidate->attribute("related_pin"), related)) {
            timing = candidate;
            break;
        }
    if (!timing) throw LibertyError(path_ + ": " + arc + ": no timing group with that related_pin");
    auto tables = timing->children("cell_rise");
    if (tables.empty()) throw LibertyError(at(path_, *timing) + ": " + arc + ": timing group has no cell_rise table");
    const LibertyGroup& table = *tables.front();

    // Take each index from the table, or else from its template
    const LibertyGroup* pattern = nullptr;
    auto index = [&](const std::string& attribute) {
        if (table.complexAttribute(attribute)) return listAt(table, attribute, path_);
        if (!pattern) {
            if (table.args.size() != 1)
                throw LibertyError(at(path_, table) + ": " + arc + ": cell_rise has no " + attribute +
                                   " and names no template");
            pattern = library_.child("lu_table_template", table.args.front());
            if (!pattern)
                throw LibertyError(at(path_, table) + ": " + arc + ": cell_rise template " + table.args.front() +
                                   " is not in the library");
        }
        return listAt(*pattern, attribute, path_);
    };
    Grid grid;
    grid.index_1 = index("index_1");
    grid.index_2 = index("index_2");
    return grid;
}

const LibertyGroup& ShippedLibrary::pin(const std::string& cellName, const std::string& pinName,
                                        const std::string& what) const {
    const LibertyGroup* found = cell(cellName).child("pin", pinName);
    if (!found) throw LibertyError(path_ + ": " + what + ": cell has no pin " + pinName);
    return *found;
}

// The rise_constraint table of a timing group, with the variables of its template checked, because a
// template of swapped variables would swap the grid's axes
const LibertyGroup& ShippedLibrary::constraintTable(const LibertyGroup& timing,
                                                    const std::vector<std::string>& variables,
                                                    const std::string& what) const {
    auto tables = timing.children("rise_constraint");
    if (tables.empty()) throw LibertyError(at(path_, timing) + ": " + what + ": timing group has no rise_constraint table");
    const LibertyGroup& table = *tables.front();
    if (table.args.size() != 1)
        throw LibertyError(at(path_, table) + ": " + what + ": rise_constraint names no template");
    const std::string& name = table.args.front();
    const LibertyGroup* pattern = library_.child("lu_table_template", name);
    if (!pattern)
        throw LibertyError(at(path_, table) + ": " + what + ": rise_constraint template " + name +
                           " is not in the library");

    // Compare every variable, and refuse one more than expected
    for (std::size_t i = 0; i <= variables.size() && i < 3; ++i) {
        const std::string attribute = "variable_" + std::to_string(i + 1);
        const std::string* variable = pattern->attribute(attribute);
        const std::string expected = i < variables.size() ? variables[i] : "";
        if ((variable ? *variable : "") != expected)
            throw LibertyError(at(path_, *pattern) + ": " + what + ": template " + name + " has " + attribute + " " +
                               (variable ? *variable : "absent") + " where " +
                               (expected.empty() ? "none" : expected) + " is expected");
    }
    return table;
}

// An index of a table, or of its template when the table has none
std::vector<double> ShippedLibrary::index(const LibertyGroup& table, const std::string& attribute,
                                          const std::string& what) const {
    if (table.complexAttribute(attribute)) return listAt(table, attribute, path_);
    const LibertyGroup* pattern = library_.child("lu_table_template", table.args.front());
    if (!pattern->complexAttribute(attribute))
        throw LibertyError(at(path_, table) + ": " + what + ": " + table.type + " has no " + attribute +
                           " and neither has its template " + table.args.front());
    return listAt(*pattern, attribute, path_);
}

Grid ShippedLibrary::constraintGrid(const std::string& cellName, const std::string& pinName,
                                    const std::string& related, const std::string& timingType) const {
    const std::string what = "cell " + cellName + " pin " + pinName + " " + timingType + " related to " + related;
    const LibertyGroup& group = pin(cellName, pinName, what);

    // Find the timing group of that related pin and type
    const LibertyGroup* timing = nullptr;
    for (const LibertyGroup* candidate : group.children("timing")) {
        const std::string* type = candidate->attribute("timing_type");
        if (type && *type == timingType && names(candidate->attribute("related_pin"), related)) {
            timing = candidate;
            break;
        }
    }
    if (!timing) throw LibertyError(path_ + ": " + what + ": no timing group with that related_pin and timing_type");

    const LibertyGroup& table =
        constraintTable(*timing, {"related_pin_transition", "constrained_pin_transition"}, what);
    Grid grid;
    grid.index_1 = index(table, "index_1", what);
    grid.index_2 = index(table, "index_2", what);
    return grid;
}

std::vector<double> ShippedLibrary::pulseGrid(const std::string& cellName, const std::string& pinName) const {
    const std::string what = "cell " + cellName + " pin " + pinName + " min_pulse_width";
    const LibertyGroup& group = pin(cellName, pinName, what);

    const LibertyGroup* timing = nullptr;
    for (const LibertyGroup* candidate : group.children("timing")) {
        const std::string* type = candidate->attribute("timing_type");
        if (type && *type == "min_pulse_width") {
            timing = candidate;
            break;
        }
    }
    if (!timing) throw LibertyError(path_ + ": " + what + ": no timing group of timing_type min_pulse_width");

    const LibertyGroup& table = constraintTable(*timing, {"related_pin_transition"}, what);
    if (table.complexAttribute("index_2"))
        throw LibertyError(at(path_, table) + ": " + what + ": rise_constraint has an index_2 its template lacks");
    return index(table, "index_1", what);
}

}  // namespace spare
