// Characterised tables

#include "measure/table.h"

#include <cmath>

namespace spare {

namespace {

// Rows of equal, non-zero length holding finite values
void checkTable(const Matrix& table, const std::string& name) {
    if (table.empty() || table.front().empty()) throw MeasureError(name + " is empty");
    for (size_t row = 0; row < table.size(); ++row) {
        if (table[row].size() != table.front().size())
            throw MeasureError(name + " row " + std::to_string(row + 1) + " has " +
                               std::to_string(table[row].size()) + " entries, the first row " +
                               std::to_string(table.front().size()));
        for (double value : table[row]) {
            if (!std::isfinite(value))
                throw MeasureError(name + " row " + std::to_string(row + 1) + " holds a value that is not finite");
        }
    }
}

}  // namespace

Matrix slowest(const std::vector<Matrix>& states) {
    if (states.empty()) throw MeasureError("no side-state table to take the slowest of");
    for (size_t i = 0; i < states.size(); ++i) checkTable(states[i], "side-state table " + std::to_string(i + 1));

    Matrix result = states.front();
    for (size_t i = 1; i < states.size(); ++i) {
        const Matrix& table = states[i];
        if (table.size() != result.size() || table.front().size() != result.front().size())
            throw MeasureError("side-state table " + std::to_string(i + 1) + " is " + std::to_string(table.size()) +
                               "x" + std::to_string(table.front().size()) + ", the first " +
                               std::to_string(result.size()) + "x" + std::to_string(result.front().size()));
        for (size_t row = 0; row < table.size(); ++row) {
            for (size_t column = 0; column < table[row].size(); ++column)
                if (table[row][column] > result[row][column]) result[row][column] = table[row][column];
        }
    }
    return result;
}

double greatest(const Matrix& table) {
    checkTable(table, "table");
    double result = table.front().front();
    for (const auto& row : table) {
        for (double value : row)
            if (value > result) result = value;
    }
    return result;
}

}  // namespace spare
