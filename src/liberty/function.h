// Liberty function expressions
#pragma once

#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace spare {

class FunctionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Liberty's boolean syntax: ! and postfix ' for not, & * and juxtaposition for and,
// | + for or, ^ for xor, parentheses, 0 and 1
class Function {
public:
    static Function parse(const std::string& text);

    bool eval(const std::map<std::string, bool>& values) const;  // throws on an unassigned name
    std::set<std::string> variables() const;
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

// One assignment of the other inputs under which an arc's input moves its output
struct SideState {
    std::map<std::string, bool> levels;  // the other inputs
    bool positive = true;                // output follows the input under this state
    std::string when() const;            // Liberty when string, "A&!B"; empty when there are no side inputs
};

// Every assignment of inputs other than pin under which the function depends on pin,
// in binary counting order of the other inputs sorted by name, the first name the most
// significant. Empty when the function does not depend on pin. Throws on more than 12 inputs.
std::vector<SideState> sensitisingStates(const Function& function, const std::string& pin,
                                         const std::vector<std::string>& inputs);

// positive_unate, negative_unate or non_unate over the states; throws on no state
std::string timingSense(const std::vector<SideState>& states);

// Every assignment of the inputs, in binary counting order of the names sorted (leakage states);
// throws on more than 12 inputs
std::vector<std::map<std::string, bool>> allStates(const std::vector<std::string>& inputs);

// Levels joined by & in name order, ! for low ("A&!SLEEP")
std::string whenString(const std::map<std::string, bool>& levels);

}  // namespace spare
