// Liberty function expressions

#include "liberty/function.h"

#include <algorithm>
#include <cctype>

namespace spare {

struct Function::Node {
    enum class Kind { Name, Constant, Not, And, Or, Xor };
    Kind kind = Kind::Constant;
    std::string name;
    bool constant = false;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using Node = Function::Node;
using NodePointer = std::shared_ptr<const Node>;

// Enumerating states doubles per input, so the inputs are capped well above any standard cell's
constexpr size_t maxInputs = 12;

bool startsName(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool continuesName(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

bool isName(const std::string& text) {
    return !text.empty() && startsName(text.front()) && std::all_of(text.begin(), text.end(), continuesName);
}

NodePointer leaf(const std::string& name) {
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::Name;
    node->name = name;
    return node;
}

NodePointer constant(bool value) {
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::Constant;
    node->constant = value;
    return node;
}

NodePointer join(Node::Kind kind, NodePointer left, NodePointer right = nullptr) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

// Recursive descent; precedence from tight to loose is not, xor, and, or
class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePointer parse() {
        skipSpace();
        if (position_ == text_.size()) fail(position_, "empty function");
        NodePointer node = parseOr();
        skipSpace();
        if (position_ < text_.size()) {
            if (text_[position_] == ')') fail(position_, "')' without a matching '('");
            fail(position_, "unexpected '" + std::string(1, text_[position_]) + "'");
        }
        return node;
    }

private:
    const std::string& text_;
    size_t position_ = 0;

    [[noreturn]] void fail(size_t at, const std::string& what) const {
        throw FunctionError("function \"" + text_ + "\" at column " + std::to_string(at + 1) + ": " + what);
    }

    void skipSpace() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
    }

    bool peek(char c) {
        skipSpace();
        return position_ < text_.size() && text_[position_] == c;
    }

    bool startsOperand() {
        skipSpace();
        if (position_ == text_.size()) return false;
        char c = text_[position_];
        return startsName(c) || std::isdigit(static_cast<unsigned char>(c)) || c == '(' || c == '!';
    }

    NodePointer parseOr() {
        NodePointer node = parseAnd();
        while (peek('|') || peek('+')) {
            ++position_;
            node = join(Node::Kind::Or, node, parseAnd());
        }
        return node;
    }

    // Adjacent operands ("A B") are an and, as Liberty allows
    NodePointer parseAnd() {
        NodePointer node = parseXor();
        while (true) {
            if (peek('&') || peek('*')) {
                ++position_;
            } else if (!startsOperand()) {
                break;
            }
            node = join(Node::Kind::And, node, parseXor());
        }
        return node;
    }

    NodePointer parseXor() {
        NodePointer node = parseUnary();
        while (peek('^')) {
            ++position_;
            node = join(Node::Kind::Xor, node, parseUnary());
        }
        return node;
    }

    NodePointer parseUnary() {
        if (peek('!')) {
            ++position_;
            return join(Node::Kind::Not, parseUnary());
        }
        NodePointer node = parsePrimary();
        while (peek('\'')) {
            ++position_;
            node = join(Node::Kind::Not, node);
        }
        return node;
    }

    NodePointer parsePrimary() {
        skipSpace();
        if (position_ == text_.size()) fail(position_, "expected a name, a constant or '(' at the end");
        char c = text_[position_];
        size_t start = position_;

        // Parse a parenthesised expression
        if (c == '(') {
            ++position_;
            NodePointer node = parseOr();
            if (!peek(')')) fail(start, "'(' without a matching ')'");
            ++position_;
            return node;
        }

        // Read a name or a constant
        if (startsName(c) || std::isdigit(static_cast<unsigned char>(c))) {
            while (position_ < text_.size() && continuesName(text_[position_])) ++position_;
            std::string word = text_.substr(start, position_ - start);
            if (startsName(c)) return leaf(word);
            if (word == "0" || word == "1") return constant(word == "1");
            fail(start, "'" + word + "' is neither a name nor the constant 0 or 1");
        }
        fail(start, "expected a name, a constant or '(' but found '" + std::string(1, c) + "'");
    }
};

bool evaluate(const Node& node, const std::map<std::string, bool>& values, const std::string& text) {
    switch (node.kind) {
        case Node::Kind::Name: {
            auto found = values.find(node.name);
            if (found == values.end())
                throw FunctionError("function \"" + text + "\": no level given for " + node.name);
            return found->second;
        }
        case Node::Kind::Constant:
            return node.constant;
        case Node::Kind::Not:
            return !evaluate(*node.left, values, text);
        default:
            break;
    }

    // Evaluate both sides so that an unassigned name always fails, never only on some states
    bool left = evaluate(*node.left, values, text);
    bool right = evaluate(*node.right, values, text);
    switch (node.kind) {
        case Node::Kind::And:
            return left && right;
        case Node::Kind::Or:
            return left || right;
        case Node::Kind::Xor:
            return left != right;
        default:
            break;
    }
    throw FunctionError("function \"" + text + "\": corrupt expression tree");
}

void collect(const Node& node, std::set<std::string>& names) {
    if (node.kind == Node::Kind::Name) names.insert(node.name);
    if (node.left) collect(*node.left, names);
    if (node.right) collect(*node.right, names);
}

// Input names, checked and sorted
std::vector<std::string> sortedInputs(const std::vector<std::string>& inputs) {
    std::vector<std::string> sorted = inputs;
    std::sort(sorted.begin(), sorted.end());
    for (size_t i = 0; i < sorted.size(); ++i) {
        if (!isName(sorted[i])) throw FunctionError("input '" + sorted[i] + "' is not a pin name");
        if (i > 0 && sorted[i] == sorted[i - 1]) throw FunctionError("input " + sorted[i] + " is listed twice");
    }
    if (sorted.size() > maxInputs)
        throw FunctionError(std::to_string(sorted.size()) + " inputs are more than the " +
                            std::to_string(maxInputs) + " whose states can be enumerated");
    return sorted;
}

// Assignment number code of the names, the first name as the most significant bit
std::map<std::string, bool> assignment(const std::vector<std::string>& names, size_t code) {
    std::map<std::string, bool> levels;
    for (size_t i = 0; i < names.size(); ++i) levels[names[i]] = (code >> (names.size() - 1 - i)) & 1u;
    return levels;
}

}  // namespace

Function Function::parse(const std::string& text) {
    Function function;
    function.text_ = text;
    function.root_ = Parser(function.text_).parse();
    return function;
}

bool Function::eval(const std::map<std::string, bool>& values) const {
    if (!root_) throw FunctionError("evaluating a function that was never parsed");
    return evaluate(*root_, values, text_);
}

std::set<std::string> Function::variables() const {
    std::set<std::string> names;
    if (root_) collect(*root_, names);
    return names;
}

std::string SideState::when() const { return whenString(levels); }

std::vector<SideState> sensitisingStates(const Function& function, const std::string& pin,
                                         const std::vector<std::string>& inputs) {
    std::vector<std::string> sorted = sortedInputs(inputs);
    if (!std::binary_search(sorted.begin(), sorted.end(), pin))
        throw FunctionError("pin " + pin + " is not an input of function \"" + function.text() + "\"");
    for (const auto& name : function.variables()) {
        if (!std::binary_search(sorted.begin(), sorted.end(), name))
            throw FunctionError("function \"" + function.text() + "\" reads " + name + ", which is not an input");
    }
    std::vector<std::string> others;
    for (const auto& name : sorted)
        if (name != pin) others.push_back(name);

    // Keep the states where the output follows or opposes the pin
    std::vector<SideState> states;
    for (size_t code = 0; code < (size_t{1} << others.size()); ++code) {
        SideState state;
        state.levels = assignment(others, code);
        auto values = state.levels;
        values[pin] = false;
        bool low = function.eval(values);
        values[pin] = true;
        bool high = function.eval(values);
        if (low == high) continue;
        state.positive = high;
        states.push_back(state);
    }
    return states;
}

std::string timingSense(const std::vector<SideState>& states) {
    if (states.empty()) throw FunctionError("no sensitising state to take a timing sense from");
    bool positive = false;
    bool negative = false;
    for (const auto& state : states) (state.positive ? positive : negative) = true;
    if (positive && negative) return "non_unate";
    return positive ? "positive_unate" : "negative_unate";
}

std::vector<std::map<std::string, bool>> allStates(const std::vector<std::string>& inputs) {
    std::vector<std::string> sorted = sortedInputs(inputs);
    std::vector<std::map<std::string, bool>> states;
    for (size_t code = 0; code < (size_t{1} << sorted.size()); ++code) states.push_back(assignment(sorted, code));
    return states;
}

std::string whenString(const std::map<std::string, bool>& levels) {
    std::string text;
    for (const auto& [name, high] : levels) {
        if (!isName(name)) throw FunctionError("'" + name + "' is not a pin name");
        if (!text.empty()) text += "&";
        text += (high ? "" : "!") + name;
    }
    return text;
}

}  // namespace spare
