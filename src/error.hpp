// ============================================================================
// error.hpp : input errors that name file, line and item
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>

namespace edtree {

class InputError : public std::runtime_error {
public:
    InputError(const std::string& file, long line, const std::string& item,
               const std::string& message)
        : std::runtime_error(format(file, line, item, message)),
          file_(file), line_(line), item_(item), message_(message) {}

    const std::string& file() const { return file_; }
    long               line() const { return line_; }
    const std::string& item() const { return item_; }
    const std::string& message() const { return message_; }

private:
    static std::string format(const std::string& file, long line,
                              const std::string& item, const std::string& message)
    {
        std::string text = file;
        if (line > 0)
            text += ":" + std::to_string(line);
        if (!item.empty())
            text += ": " + item;
        return text + ": " + message;
    }

    std::string file_;
    long        line_;
    std::string item_;
    std::string message_;
};

}  // namespace edtree
