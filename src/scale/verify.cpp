// Checks of scaled tables against direct runs

#include "scale/verify.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "jobs/files.h"

namespace spare {

namespace {

const std::vector<std::string> timingTables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const std::vector<std::string> constraintTables = {"setup_falling/rise_constraint", "setup_falling/fall_constraint",
                                                   "hold_falling/rise_constraint", "hold_falling/fall_constraint",
                                                   "min_pulse_width/rise_constraint"};
const std::vector<std::string> classes = {"cell_rise",      "cell_fall",        "rise_transition", "fall_transition",
                                          "latch_data_arc", "latch_enable_arc", "constraint"};
const std::vector<std::string> places = {"grid", "off_grid", "last_interval"};
const std::vector<std::string> columns = {"cell",    "arc",     "table",     "class",    "place",
                                          "index_1", "index_2", "scaled_ns", "direct_ns"};

bool known(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

bool isConstraint(const VerifyRow& row) { return row.arcClass == "constraint"; }

std::string formatted(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string rowName(const VerifyRow& row) {
    std::string name = row.cell + " " + row.arc + " " + row.table + " " + row.place + " at " + formatted(row.slew) + " ns";
    if (row.table == "min_pulse_width/rise_constraint") return name;
    return name + ", " + formatted(row.load) + (known(constraintTables, row.table) ? " ns" : " pF");
}

// Find what is wrong with the names of a row, or nothing
std::string namingFault(const VerifyRow& row) {
    if (!known(timingTables, row.table) && !known(constraintTables, row.table)) return "unknown table " + row.table;
    if (!known(classes, row.arcClass)) return "unknown class " + row.arcClass;
    bool fits = false;
    if (row.arcClass == "constraint")
        fits = known(constraintTables, row.table);
    else if (row.arcClass == "latch_data_arc" || row.arcClass == "latch_enable_arc")
        fits = known(timingTables, row.table);
    else
        fits = row.table == row.arcClass;
    if (!fits) return "table " + row.table + " does not belong to class " + row.arcClass;
    if (!known(places, row.place)) return "unknown place " + row.place;
    return "";
}

// A timing table holds delays and transitions, which must be positive to give a relative error
std::string valueFault(const VerifyRow& row) {
    if (!isConstraint(row) && !(row.direct > 0))
        return "direct value " + formatted(row.direct) + " ns of class " + row.arcClass + " is not positive";
    return "";
}

// Share and error of a row. A constraint whose direct value is 0 has an infinite relative error, and its share
// alone decides.
std::pair<double, double> judged(const VerifyRow& row, const Bound& bound) {
    double share = boundShare(row, bound);
    double error = relativeError(row);
    if (!std::isfinite(share) || (!isConstraint(row) && !std::isfinite(error)))
        throw std::runtime_error(rowName(row) + ": scaled " + formatted(row.scaled) + " ns against direct " +
                                 formatted(row.direct) + " ns gives no finite error");
    std::string fault = valueFault(row);
    if (!fault.empty()) throw std::runtime_error(rowName(row) + ": " + fault);
    return {share, error};
}

double median(std::vector<double> values) {
    if (values.empty()) return std::numeric_limits<double>::quiet_NaN();
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    if (values.size() % 2 == 1) return values[middle];
    return (values[middle - 1] + values[middle]) / 2;
}

}  // namespace

const std::vector<std::string>& arcClasses() { return classes; }

void writeVerifyCsv(const std::string& path, const std::string& comment, const std::vector<VerifyRow>& rows) {
    std::ostringstream text;
    std::istringstream lines(comment);
    for (std::string line; std::getline(lines, line);) text << "# " << line << '\n';
    for (size_t c = 0; c < columns.size(); ++c) text << (c ? "," : "") << columns[c];
    text << '\n';

    // Refuse what the reader would refuse
    for (size_t i = 0; i < rows.size(); ++i) {
        const VerifyRow& row = rows[i];
        std::string where = path + ": row " + std::to_string(i + 1);
        for (const std::string* name : {&row.cell, &row.arc}) {
            if (name->empty() || name->find_first_of(",\n\r#") != std::string::npos)
                throw std::runtime_error(where + ": name '" + *name + "' is empty or holds a comma, '#' or line break");
        }
        std::string fault = namingFault(row);
        if (!fault.empty()) throw std::runtime_error(where + ": " + fault);
        for (double value : {row.slew, row.load, row.scaled, row.direct}) {
            if (!std::isfinite(value)) throw std::runtime_error(where + ": " + rowName(row) + " holds a value that is not finite");
        }
        fault = valueFault(row);
        if (!fault.empty()) throw std::runtime_error(where + ": " + rowName(row) + ": " + fault);
        text << row.cell << ',' << row.arc << ',' << row.table << ',' << row.arcClass << ',' << row.place << ','
             << formatted(row.slew) << ',' << formatted(row.load) << ',' << formatted(row.scaled) << ','
             << formatted(row.direct) << '\n';
    }

    std::string temporary = path + ".tmp";
    {
        std::ofstream file(temporary);
        if (!file) throw std::runtime_error("cannot write " + temporary);
        file << text.str();
        if (!file) throw std::runtime_error("cannot write " + temporary);
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0)
        throw std::runtime_error("cannot rename " + temporary + " to " + path);
}

std::vector<VerifyRow> readVerifyCsv(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);

    std::vector<VerifyRow> rows;
    std::vector<size_t> positions;
    size_t fieldCount = 0;
    bool header = false;
    int lineNumber = 0;
    for (std::string line; std::getline(file, line);) {
        ++lineNumber;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::string where = path + ":" + std::to_string(lineNumber);
        size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos) continue;

        // Locate the columns in the header
        if (!header) {
            if (line[start] == '#') continue;
            std::vector<std::string> names = csvFields(line);
            for (const auto& column : columns) {
                auto found = std::find(names.begin(), names.end(), column);
                if (found == names.end()) throw std::runtime_error(where + ": column " + column + " is missing");
                if (std::count(names.begin(), names.end(), column) > 1)
                    throw std::runtime_error(where + ": column " + column + " appears twice");
                positions.push_back(found - names.begin());
            }
            fieldCount = names.size();
            header = true;
            continue;
        }

        // Parse one row
        if (line[start] == '#') throw std::runtime_error(where + ": comment after the header line");
        std::vector<std::string> fields = csvFields(line);
        if (fields.size() != fieldCount)
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, the header has " +
                                     std::to_string(fieldCount));
        auto text = [&](size_t column) {
            const std::string& value = fields[positions[column]];
            if (value.empty()) throw std::runtime_error(where + ": " + columns[column] + " is empty");
            return value;
        };
        auto number = [&](size_t column) {
            const std::string& value = fields[positions[column]];
            char* stop = nullptr;
            double result = std::strtod(value.c_str(), &stop);
            if (value.empty() || *stop != '\0')
                throw std::runtime_error(where + ": " + columns[column] + " '" + value + "' is not a number");
            if (!std::isfinite(result)) throw std::runtime_error(where + ": " + columns[column] + " is not finite");
            return result;
        };
        VerifyRow row;
        row.cell = text(0);
        row.arc = text(1);
        row.table = text(2);
        row.arcClass = text(3);
        row.place = text(4);
        std::string fault = namingFault(row);
        if (!fault.empty()) throw std::runtime_error(where + ": " + fault);
        row.slew = number(5);
        row.load = number(6);
        row.scaled = number(7);
        row.direct = number(8);
        fault = valueFault(row);
        if (!fault.empty()) throw std::runtime_error(where + ": " + fault);
        rows.push_back(row);
    }
    if (file.bad()) throw std::runtime_error("cannot read " + path);
    if (!header) throw std::runtime_error(path + ": no header line");
    if (rows.empty()) throw std::runtime_error(path + ": no row to verify");
    return rows;
}

double relativeError(const VerifyRow& row) {
    double difference = std::fabs(row.scaled - row.direct);
    if (difference == 0) return 0;
    return difference / std::fabs(row.direct);
}

double boundShare(const VerifyRow& row, const Bound& bound) {
    return std::fabs(row.scaled - row.direct) / bound.allowed(row.direct);
}

std::vector<ClassResult> judgeClasses(const std::vector<VerifyRow>& rows, const Bound& bound) {
    if (rows.empty()) throw std::runtime_error("no verification row to judge");
    for (const auto& row : rows) {
        std::string fault = namingFault(row);
        if (!fault.empty()) throw std::runtime_error(rowName(row) + ": " + fault);
    }

    std::vector<ClassResult> results;
    for (const auto& arcClass : classes) {
        ClassResult result;
        result.arcClass = arcClass;
        std::vector<double> errors, differences;
        for (size_t i = 0; i < rows.size(); ++i) {
            if (rows[i].arcClass != arcClass) continue;
            auto [share, error] = judged(rows[i], bound);
            double difference = std::fabs(rows[i].scaled - rows[i].direct);
            // Keep the first of equal shares
            if (differences.empty() || share > result.worstShare) {
                result.worstShare = share;
                result.worstError = error;
                result.worstAbsolute = difference;
                result.worstRow = i;
            }
            differences.push_back(difference);
            if (rows[i].direct != 0) errors.push_back(error);
        }
        if (differences.empty()) continue;
        result.points = differences.size();
        result.medianError = median(errors);
        result.medianAbsolute = median(differences);
        result.holds = result.worstShare <= 1;
        results.push_back(result);
    }
    return results;
}

std::vector<CellResult> judgeCells(const std::vector<VerifyRow>& rows, const Bound& bound) {
    if (rows.empty()) throw std::runtime_error("no verification row to judge");
    for (const auto& row : rows) {
        std::string fault = namingFault(row);
        if (!fault.empty()) throw std::runtime_error(rowName(row) + ": " + fault);
    }

    std::vector<CellResult> results;
    for (size_t i = 0; i < rows.size(); ++i) {
        auto [share, error] = judged(rows[i], bound);
        double difference = std::fabs(rows[i].scaled - rows[i].direct);
        auto found = std::find_if(results.begin(), results.end(),
                                  [&](const CellResult& result) { return result.cell == rows[i].cell; });
        if (found == results.end()) {
            CellResult result;
            result.cell = rows[i].cell;
            result.worstShare = share;
            result.worstError = error;
            result.worstAbsolute = difference;
            result.worstRow = i;
            results.push_back(result);
        } else if (share > found->worstShare) {
            found->worstShare = share;
            found->worstError = error;
            found->worstAbsolute = difference;
            found->worstRow = i;
        }
    }
    for (auto& result : results) result.holds = result.worstShare <= 1;
    return results;
}

}  // namespace spare
