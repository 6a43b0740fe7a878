// Characterised tables

#include "measure/table.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>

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

// At least two points, positive and increasing
void checkAxis(const std::vector<double>& axis) {
    if (axis.size() < 2) throw MeasureError("an axis needs two points to be extended");
    for (size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]) || !(axis[i] > 0))
            throw MeasureError("axis point " + std::to_string(i + 1) + " is not a positive number");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw MeasureError("axis does not increase at point " + std::to_string(i + 1));
    }
}

void checkRatio(double ratio) {
    if (std::isfinite(ratio) && ratio > 0) return;
    char text[80];
    std::snprintf(text, sizeof text, "axis ratio %.6g is not a finite positive number", ratio);
    throw MeasureError(text);
}

MeasureError tooMany(double ratio, int limit, const char* side, double end) {
    char text[160];
    std::snprintf(text, sizeof text, "ratio %.6g needs more than %d indices %s, %.6g", ratio, limit, side, end);
    return MeasureError(text);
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

double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2, const Matrix& table,
                double x1, double x2) {
    checkTable(table, "table");
    if (table.size() != index_1.size() || table.front().size() != index_2.size())
        throw MeasureError("table of " + std::to_string(table.size()) + "x" + std::to_string(table.front().size()) +
                           " does not fit indices of " + std::to_string(index_1.size()) + " and " +
                           std::to_string(index_2.size()));

    // Interval and share along one axis
    auto locate = [](const std::vector<double>& index, double x, const char* name) {
        for (size_t i = 1; i < index.size(); ++i) {
            if (!(index[i] > index[i - 1])) throw MeasureError(std::string(name) + " does not increase");
        }
        if (index.size() == 1) {
            if (x != index.front()) throw MeasureError(std::string(name) + " has one point, and the lookup is off it");
            return std::make_pair(size_t{0}, 0.0);
        }
        if (!(x >= index.front() && x <= index.back()))
            throw MeasureError(std::string(name) + ": lookup outside the grid");
        size_t low = 0;
        while (low + 2 < index.size() && x > index[low + 1]) ++low;
        return std::make_pair(low, (x - index[low]) / (index[low + 1] - index[low]));
    };
    auto [row, along1] = locate(index_1, x1, "index_1");
    auto [column, along2] = locate(index_2, x2, "index_2");
    auto at = [&](size_t i, size_t j) {
        return table[std::min(i, table.size() - 1)][std::min(j, table.front().size() - 1)];
    };
    double low = at(row, column) + along2 * (at(row, column + 1) - at(row, column));
    double high = at(row + 1, column) + along2 * (at(row + 1, column + 1) - at(row + 1, column));
    return low + along1 * (high - low);
}

double indexValue(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.*g", indexDigits, value);
    return std::strtod(text, nullptr);
}

std::vector<double> indicesAbove(const std::vector<double>& axis, double ratio, int limit) {
    checkAxis(axis);
    checkRatio(ratio);
    std::vector<double> added;
    if (ratio <= 1) return added;

    // Step at the last ratio until the scaled end is covered
    double step = axis.back() / axis[axis.size() - 2];
    double reach = axis.back() * ratio;
    double index = axis.back();
    while (index < reach) {
        if (static_cast<int>(added.size()) >= limit)
            throw tooMany(ratio, limit, "above the axis's last index", axis.back());
        index = indexValue(index * step);
        added.push_back(index);
    }
    return added;
}

std::vector<double> indicesBelow(const std::vector<double>& axis, double ratio, int limit) {
    checkAxis(axis);
    checkRatio(ratio);
    std::vector<double> added;
    if (ratio >= 1) return added;

    // Step at the first ratio until the scaled start is covered
    double step = axis[1] / axis[0];
    double reach = axis.front() * ratio;
    double index = axis.front();
    while (index > reach) {
        if (static_cast<int>(added.size()) >= limit)
            throw tooMany(ratio, limit, "below the axis's first index", axis.front());
        index = indexValue(index / step);
        added.push_back(index);
    }
    std::reverse(added.begin(), added.end());
    return added;
}

}  // namespace spare
