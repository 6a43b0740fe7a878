// SPICE deck templates
#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace spare {

class DeckError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A number as decks, alter lines and messages print it, to 9 significant digits
std::string deckNumber(double value);

// A plain ngspice deck with a title line and {name} fields
class DeckTemplate {
public:
    static DeckTemplate load(const std::string& path);  // throws DeckError naming the file
    static DeckTemplate fromText(const std::string& text, const std::string& name);

    // Every field must have a value, and every value a field; errors name the file and line.
    // A value may span several lines.
    std::string render(const std::map<std::string, std::string>& fields) const;

    const std::string& name() const { return name_; }

private:
    std::string name_;
    std::string text_;
};

}  // namespace spare
