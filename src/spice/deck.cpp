// SPICE deck templates
#include "spice/deck.h"

#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace spare {

namespace {

bool nameStart(char c) { return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || c == '_'; }
bool nameChar(char c) { return nameStart(c) || (c >= '0' && c <= '9'); }

[[noreturn]] void fail(const std::string& deck, int line, const std::string& message) {
    throw DeckError(deck + ":" + std::to_string(line) + ": " + message);
}

// Walk the template, passing literal text and field names to the two callbacks.
// A doubled brace stands for a literal one, so that a deck can still carry a SPICE expression.
template <typename Text, typename Field>
void scan(const std::string& text, const std::string& deck, Text onText, Field onField) {
    int line = 1;
    std::size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (c == '\n') ++line;

        // Pass escaped braces
        if ((c == '{' || c == '}') && i + 1 < text.size() && text[i + 1] == c) {
            onText(std::string(1, c));
            i += 2;
            continue;
        }

        if (c == '}') fail(deck, line, "lone '}' outside a field (write '}}' for a literal brace)");

        if (c == '{') {
            std::size_t end = i + 1;
            while (end < text.size() && nameChar(text[end])) ++end;
            bool named = end > i + 1 && nameStart(text[i + 1]);
            if (!named || end >= text.size() || text[end] != '}')
                fail(deck, line, "lone '{' that does not open a {name} field (write '{{' for a literal brace)");
            onField(text.substr(i + 1, end - i - 1), line);
            i = end + 1;
            continue;
        }

        std::size_t next = text.find_first_of("{}\n", i + 1);
        if (next == std::string::npos) next = text.size();
        onText(text.substr(i, next - i));
        i = next;
    }
}

}  // namespace

DeckTemplate DeckTemplate::load(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw DeckError(path + ": cannot open deck template");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw DeckError(path + ": read of deck template failed");
    return fromText(text.str(), path);
}

DeckTemplate DeckTemplate::fromText(const std::string& text, const std::string& name) {
    // Require a title line, which ngspice always takes as a comment
    std::string title = text.substr(0, text.find('\n'));
    std::size_t first = title.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        fail(name, 1, "first line must be a title line, but it is empty");
    if (title[first] == '.')
        fail(name, 1, "first line must be a title line, but it is the control line '" + title + "'");

    // Check the field syntax once up front
    scan(text, name, [](const std::string&) {}, [](const std::string&, int) {});

    DeckTemplate deck;
    deck.name_ = name;
    deck.text_ = text;
    return deck;
}

std::string DeckTemplate::render(const std::map<std::string, std::string>& fields) const {
    std::string out;
    out.reserve(text_.size());
    std::set<std::string> used;

    scan(
        text_, name_, [&](const std::string& piece) { out += piece; },
        [&](const std::string& field, int line) {
            auto value = fields.find(field);
            if (value == fields.end()) fail(name_, line, "field {" + field + "} has no value");
            out += value->second;
            used.insert(field);
        });

    // Reject values that no field takes
    for (const auto& [field, value] : fields)
        if (!used.count(field))
            throw DeckError(name_ + ": value given for {" + field + "}, but the deck has no such field");
    return out;
}

std::string deckNumber(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}  // namespace spare
